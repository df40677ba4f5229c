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
     - The DAC's reference is a replica of the input pair at a tenth of the fixed tail with vref/50
       across its gates, so its step follows gm1 over temperature and process. The adaptive tail's
       current is returned to both folding nodes, so only the pair's gm follows the load. The trim
       bench holds the code found at the other end of -40 to 85 C and at 0.1 and 20 mA.
     - rows offset_trimmed_held, offset_trimmed_light, offset_trimmed_heavy (largest 0.75 mV over
       48 samples), trim_span_cold
   * - Keep-or-clear ends below the target, so the residual spans a whole LSB.
     - medium
     - The DAC sinks two units from trim_b in calibration only and steers them to vbat in
       regulation: one rounds the search to the nearest code (a code is two units of difference),
       the other takes out the calibration leg's own half code.
     - row offset_trimmed (largest 0.67 mV over 48 samples)
   * - With vdig and en up before vbat, the controller calibrates on a dead rail and releases the
       loop before vbat arrives.
     - high
     - Stated as a rule of use: en must stay low until vbat is at least 1.6 V and vref and ibias
       have settled (README, "Using DOLMA"). The macro has no vbat detector on en.
     - rule only; no bench drives en before vbat
