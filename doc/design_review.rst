Design review
=============

A second review of the plan worked four cases by hand. Each is listed with its severity, what was
done, and the run or row that covers it. The first review's findings (R1 to R15) are in review.md.

.. list-table::
   :header-rows: 1
   :widths: 28 8 40 24

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - The loop broken at fb leaves the multiplier's local loop (vout, Cc, mirror, gate) closed, so
       a poorly damped or unstable local loop can pass a phase margin read at fb.
     - high
     - The loop bench measures by double injection (Middlebrook) at fb and at the pass gate, where
       every loop passes, and pm_deg is the worst of the breaks that open cleanly. A 11.5 pF direct
       Miller capacitor damps the local loop.
     - row phase_margin; tests/test_loop.py
   * - A code found at one temperature leaves more than 1.5 mV at the other: the DAC current
       follows the bias current, so its input-referred step scales with absolute temperature
       while the threshold mismatch it cancels does not.
     - high
     - Still open. The DAC still copies the ibias line, and the trim bench calibrates and measures
       at one corner. Listed in signoff/pending as trim_across_temperature.
     - signoff/pending
   * - Keep-or-clear ends below the target, so the residual spans a whole LSB.
     - medium
     - The DAC sinks a half unit from trim_b in calibration only and steers it to vbat in
       regulation, so the search rounds to the nearest code.
     - row offset_trimmed (largest 0.98 mV over 48 samples)
   * - With vdig and en up before vbat, the controller calibrates on a dead rail and releases the
       loop before vbat arrives.
     - high
     - Stated as a rule of use: en must stay low until vbat is at least 1.6 V and vref and ibias
       have settled (README, "Using DOLMA"). The macro has no vbat detector on en.
     - rule only; no bench drives en before vbat
