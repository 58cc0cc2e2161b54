Design review findings
======================

The plan was reviewed before any design work, by reading and hand calculation
only. Each finding is kept below with the fix taken and the run that covers it.
Findings N1 and N2 came from a second reading of the plan. Findings C1 and C2
came from a reading of the first cut and its sign-off logs, and L1 to L5 from a
reading of the plan's layout, model, logic bench and flow sections, by reading
and hand calculation only. Bench names refer to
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
     - fault layout_open_cross_coupling in ``signoff/sentank_core.toml``,
       which fails lvs.
   * - R6
     - With CAP[2] and CAP[3] crossed, a model fitted from the patched core
       predicts the same wrong frequency.
     - blocks the faults check
     - The model takes each bit's capacitance from the bank block alone and is
       compared at capacitor codes 0, 1, 2, 4, 8 and 15.
     - fault bank_bits_swapped (schematic and layout script), which fails
       model_frequency through bench ``model``. Each dC is the bank's own
       step scaled by one layout factor from the drawn core with every bit
       on, so the crossing does not reach the model.
   * - R7
     - A search that clears every trial bit froze code 1 untested.
     - minor
     - Code 0 is tested on one more edge, and HIGH is raised when it already
       reaches the threshold.
     - bench ``logic``, cases "reached at every code" (code 0 with HIGH) and
       "reached at none" (code 15 with LOW), in row logic_bench.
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
     - ``tuning`` and ``startup`` on the extracted core at every corner; the
       fixed capacitor was shrunk after extraction.
   * - N2
     - The readout load on OUTP and OUTN had no limit, and 160 fF per side
       would take f_max to 3.67 GHz at ss_cold.
     - holds for the plan
     - The port table limits the readout to 15 fF and at least 10 kOhm per
       side, and every core bench applies that load (``benches/fixture.spice``).
     - ``tuning``, ``startup``, ``core``, ``calibrate``.
   * - C1
     - A tail noise line at 2 f0 + df lands at f0 + df through the switching's
       fundamental and at f0 - df through its third harmonic, and the phase
       parts add, so the tail counts with 16/(9 pi^2), not 1/pi^2. The
       estimate at ff_hot rose from -114.3 to -113.8 dBc/Hz.
     - puts phase_noise_stretch at risk
     - The factor is 16/(9 pi^2), and only the share of the DAC's noise that
       reaches the pair's sources (0.69 at ff_hot) is counted. A 1.5 pF tail
       capacitor was tried and rejected (doc/design_notes.md).
     - ``tests/test_phase_noise.py`` holds the factor and the tail part at the
       ff_hot densities; bench ``phase_noise`` prints F's three parts
       (noise_factor_tank, _pair and _tail) at every corner.
   * - C2
     - The port table asked users to raise EN after the first CLK edge, a
       limit of d_cosim and not of the logic.
     - minor
     - The rule moves into the bench notes, and an Icarus reset test shows what
       the logic does with EN low at power-up.
     - the Icarus reset test in bench ``logic`` (row logic_reset): with EN
       low from time zero the outputs are unknown only until the first CLK
       edge, and known at every sample after it. The d_cosim limit is in the
       notes of benches/logic.py, and the port table says what the hardware
       needs.
   * - L1
     - A logic bench with the threshold reached at every code or at none never
       reaches the r + 1 step, so a logic that froze r would pass.
     - blocks the faults check
     - The bench puts the trip between the amplitudes of codes k - 1 and k for
       every k from 1 to 15.
     - bench ``logic`` (row logic_bench) with the trip between codes k - 1
       and k for k = 1 to 15; fault logic_frozen_at_r fails it (29 failed
       checks in a patched copy).
   * - L2
     - C0 and G0 from an AC run with the tail off miss the pair's channel
       capacitance and output conductance in oscillation, 0.8 to 2.2% in
       frequency against the 1% row.
     - puts model_frequency at risk
     - C0 and G0 come from the drawn core in oscillation at capacitor code 0,
       the fitting point.
     - bench ``model`` (row model_frequency) at every corner, which says in
       its log that code 0 is the fitting point.
   * - L3
     - A fixed capacitor drawn as two halves with swapped plates does not match
       one schematic device, and a fault that scaled one device would scale
       only one half.
     - blocks lvs
     - ``circuits/sentank_bank.spice`` writes the same two 15.2 um halves, and
       the fixed-capacitor fault scales both in the schematic and the layout
       script.
     - lvs in ``signoff/sentank_core.toml``; fault fixed_cap_oversized, which
       fails tuning_high through the extracted core.
   * - L4
     - About 40 pH of strap inductance in series with the tank takes about
       54 MHz off f_max, and no check saw it.
     - puts tuning_high at risk
     - The bank and fixed capacitor sit at the coil ports with straps of about
       30 um, and the coil model adds the straps to its Greenhouse sum from the
       numbers that the layout script draws (``sentank/straps.py``).
     - ``tests/test_coil.py`` (strap loop against two parallel bars and a long
       two-wire line); tuning on the extracted core.
   * - L5
     - An extracted core with the DAC's units apart may take a whole run to 45
       to 50 minutes.
     - minor
     - Units of a segment and the pair's fingers share their nets, and one
       extracted calibration is timed against the schematic's on one machine.
     - the run-time table in ``README.md``.

