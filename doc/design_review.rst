Design review findings
======================

The plan was reviewed before any design work, by reading and hand calculation
only. Each finding is kept below with the fix taken and the run that covers it.
Findings N1 and N2 came from a second reading of the plan. Bench names refer to
``signoff/sentank.toml``; a row that is not met yet stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The bank switches add 70 to 100 fF with every bit off, which the tuning
       span left out, so every bit on gave 3.30 to 3.34 GHz at ff_hot.
     - blocks tuning_low
     - The LSB is set by its step (on less off). The unit is a 106 fF
       cap_cmim pair around a 36 um switch, 53.6 fF on and 8.4 fF off at tt,
       and the off-state capacitance is counted inside the fixed part.
     - bench ``bank`` prints each bit's on and off capacitance and the lowest
       Q (row bank_q); ``tuning`` at every corner.
   * - R2
     - Comparator kickback on a bare VTH moved the trip point from 0.59 V to
       0.72 to 0.8 V.
     - blocks function_tt and cal_amplitude
     - VTH has the same 0.5 pF hold cap and 10 uA bleed as VDET, so the kick
       is common mode.
     - bench ``comparator`` drives the real detector and replica into the
       StrongARM and prints the trip amplitude (row comparator_trip);
       ``calibrate``.
   * - R3
     - A code change kicks the shared tail gate line, and a filtered line
       leaves 11 to 14% current error at the decision 25 ns later.
     - puts cal_amplitude at risk
     - The gate line is a one-unit diode at the unit current with no series
       resistor.
     - bench ``dac`` prints the current error 25 ns after a four-unit step
       (row dac_settling).
   * - R4
     - The tuning bench left out the detector and readout load, about 58 MHz
       of f_max.
     - puts tuning rows at risk
     - Every bench that runs the core loads it with the detector, its
       coupling caps and the readout input at its largest allowed load.
     - ``tuning``, ``startup``, ``core``, ``calibrate``, ``pushing``,
       ``phase_noise``.
   * - R5
     - The layout fault was aimed at a check that kind models does not run.
     - blocks the faults check
     - The layout fault will be an entry of the core's own configuration of
       kind analog, with fails = "lvs".
     - not built yet: the layout and its configuration come later and stand
       in ``signoff/pending``.
   * - R6
     - With CAP[2] and CAP[3] crossed, a model fitted from the patched core
       predicts the same wrong frequency.
     - blocks the faults check
     - The model takes each bit's capacitance from the bank block alone and is
       compared at capacitor codes 0, 1, 2, 4, 8 and 15.
     - not built yet: the model and that fault come later. The ``bank`` bench
       that will feed the model already prints each bit alone.
   * - R7
     - A search that clears every trial bit froze code 1 untested.
     - minor
     - Code 0 is tested on one more edge, and HIGH is raised when it already
       reaches the threshold.
     - rtl/sentank_cal_tb.sv, run in Icarus outside CI (452 checks passed),
       covers a threshold at every code and at none; the sign-off logic bench
       comes later.
   * - R8
     - A minimum-length pair's output conductance pulled Rp to 170 to 190 Ohm,
       so the search would saturate near 0.54 V.
     - puts cal_amplitude at risk
     - The tank budget counts the pair, the detector and the readout. The
       simulated Rp is 266 to 285 Ohm with every bit on and 352 to 385 Ohm
       with every bit off, above the plan, so the unit was set to 200 uA
       (2.0 to 5.0 mA) to keep code 0 below the threshold.
     - bench ``core`` prints Rp in oscillation at capacitor codes 0 and 15
       (rows core_rp_top and core_rp_bottom); ``calibrate`` at capacitor
       code 15.
   * - R9
     - The phase-noise worst case is at the top of the band with the lowest
       calibrated amplitude, not at the middle.
     - puts phase_noise at risk
     - The phase_noise bench calibrates at capacitor code 0 and evaluates
       there.
     - ``phase_noise`` at every corner.
   * - N1
     - The start-up and tuning rows ask for the extracted core, but the
       benches run the schematic core. At ss_cold 60 fF of layout
       capacitance beyond the wire estimate would take f_max under 3.7 GHz
       while tuning_high still passed.
     - holds for the plan
     - The rows run on the schematic core with estimated wire loads until the
       core is drawn, and the extracted core stands as an open part in
       ``signoff/pending``. The schematic f_max at ss_cold is 3.81 GHz, 3%
       above the limit.
     - ``tuning`` and ``startup`` now; the extracted core comes with the layout.
   * - N2
     - The readout load on OUTP and OUTN had no limit, and 160 fF per side
       would take f_max to 3.67 GHz at ss_cold.
     - holds for the plan
     - The port table limits the readout to 15 fF and at least 10 kOhm per
       side, and every core bench applies that load (``benches/fixture.spice``).
     - ``tuning``, ``startup``, ``core``, ``calibrate``.
