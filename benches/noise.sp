* noise: output noise at {iload} (10 mA unless a row says), 200 pF, by .noise; benches/post.py integrates 10 Hz to 100 kHz and reads spot densities and the reference's gain
.include $ROOT/spice/dolma.spice
.param vbat_ac=0 vref_ac=1 vbat_sweep=0 iload=10m
.include $ROOT/benches/core.inc
Rload vout 0 {1.2/iload}
* at 10 mA its own noise, 12 pA/rtHz into the regulated output, is negligible
.control
set num_threads=1
noise v(vout) Vrefs dec 25 1 1meg 1
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
* gain from vref to vout: the source Vrefs is the input of .noise, so onoise over inoise is |vout/vrefs|
let vref_gain_spectrum = onoise_spectrum/inoise_spectrum
wrdata noise_gain.txt vref_gain_spectrum
* each device's integrated share, 1 Hz to 1 MHz, kept beside the run for reading
setplot noise2
print all > noise_shares.txt
.endc
.end
