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
       (2.0 to 5.0 mA) to keep code 0 below the threshold, and later to
       about 190 uA at tt (finding P4).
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
       capacitor was tried and rejected (design notes, "Phase-noise stretch
       after the tail correction").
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
     - The bank and fixed capacitor sit at the coil ports. The straps were
       planned at about 30 um and are drawn 53 um long at 23 um spacing
       (44 pH), and the coil model adds them to its Greenhouse sum from the
       numbers that the layout script draws (``sentank/straps.py``).
     - ``tests/test_coil.py`` (strap loop against two parallel bars and a long
       two-wire line); tuning on the extracted core.
   * - L5
     - An extracted core with the DAC's units apart may take a whole run to 45
       to 50 minutes.
     - minor
     - Units of a segment and the pair's fingers share their nets, and one
       extracted calibration is timed against the schematic's on one machine.
     - the README's run-time table.


Review of the release with every row met
----------------------------------------

The release that met every row of the specification was read again, with
runs: the layout was re-extracted with resistance and the core bench run on
it, the phase-noise bench was rerun at ff_hot, the core was run at four tail
codes and with IREF stepped, and ``.noise`` was run device by device on the
pair and the tail. P1 to P4 are closed below, and P5 to P8, which concern the
layout, by the repair of the core's layout. P9 is left to the
impulse-sensitivity method and the model's refit after it, and P10 and P11 to
the frequency readout and power-down work after that; until then each is open
and says so here.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - The estimate left out the tail's and the bias chain's noise at the
       offset. The frequency follows the tail current through the amplitude's
       hold on the devices' capacitances (K = df/dI about -11.2 MHz/mA at
       ff_hot, capacitor code 0 and tail code 0, of the other sign and larger
       at ss_cold), and the tail's noise at 1 MHz was 8.87e-20 A^2/Hz, 78% of
       it from the bias mirror's PMOS diode, so K^2 S_I / (2 df^2) alone was
       about -112.6 dBc/Hz against the -113.96 dBc/Hz printed.
     - puts phase_noise at risk at ss_cold and ff_hot
     - The estimate counts the term, with K measured by the bench from two
       runs with IREF stepped 2.5% either way and S_I from ``.noise`` of the
       chain from IREF to the tail. The bias mirror's gate line is filtered
       (2.2 MOhm rhigh, 5.1 pF MIM), and three more unit diodes share the
       DAC's gate line, so the tail noise at 1 MHz and tail code 0 fell from
       between 255 and 298 pA/sqrt(Hz) over the corners to between 68 and
       78.
     - bench ``phase_noise`` prints pn_tail_offset_dbc, k_mhz_per_ma and
       tail_noise_pa at every corner; bench ``dac`` holds tail_noise_pa to at
       most 120 pA/sqrt(Hz) (row dac_tail_noise), and fault
       bias_filter_shorted fails that row. The impulse-sensitivity bench that
       reproduces K is later work.
   * - P2
     - The pair's part of the noise factor (2.53 at ff_hot) was a device's
       drain noise at balance, larger than its cycle average by gm Rp / 2.
     - about 1.5 dB pessimistic
     - The pair's noise is 4kT gamma times its cycle-averaged conductance
       2 I / (pi A), with gamma from ``.noise`` of a pair device at its bias
       (0.89 to 0.92).
     - ``tests/test_phase_noise.py`` (known answers for the pair's density,
       a factor of 2 caught); bench ``phase_noise`` prints pn_pair_dbc and
       gamma.
   * - P3
     - Q was scaled down to the oscillation's Rp but never up, and the tank's
       noise was taken at the oscillation's Rp (411.6 Ohm) rather than the
       tank's own (366.1 Ohm).
     - about 0.5 dB pessimistic net
     - C comes from the coil model's L and f0, and the tank's noise from the
       real part of its admittance at f0 in the AC run.
     - ``tests/test_phase_noise.py`` (a test that moves only the tank term
       with Rp at fixed C, and one against the ideal tank's closed form);
       bench ``phase_noise`` prints pn_tank_dbc, tank_c_pf and tank_rp_ohm.
   * - P4
     - Code 0 already reached the threshold at ff_hot with every capacitor bit
       off (HIGH at 0.604 V) and at tt in two mismatch samples, because the
       lowest tail current (2.29 to 2.31 mA at ff_hot) was above what
       core_rp_top's reason assumed.
     - minor; the amplitude stayed in the window
     - The bias mirror's ratio fell from 1:10 to 1:9, so code 0 lies 57 to
       118 mV below each corner's trip in fixed-code runs of the extracted
       core, and code 15 still reaches 0.759 V at ss_cold with every bit on.
       core_rp_top and core_rp_bottom now state what they guard at the new
       unit current, and core_rp_bottom rose to 226 Ohm to match.
     - bench ``calibrate`` prints high_flag and low_flag for both
       calibrations, held at 0 by rows cal_high_flag and cal_low_flag at every
       corner and cal_high_flag_mismatch and cal_low_flag_mismatch in every
       mismatch sample.
   * - P5
     - Each bank branch reaches its plates through single Via1 and Via2 cuts
       and narrow Metal4 feeds, 23 to 34 Ohm; on Magic's RC extraction Rp
       with every bit on fell from 277.3 to 208.5 Ohm at ss_cold.
     - high
     - Via arrays at every level of both switch nodes and under every
       capacitor, switches centred under the straps, and 1.2 um Metal4 tracks
       doubled on Metal3 outside the switches. By hand the wiring is 5.8 to
       8.2 Ohm a unit, differential, and the bank's capacitive Q at 3.2 GHz
       with every bit on about 54 at ss_cold (layout notes). Magic's RC
       extraction, which takes each track as Metal4 alone, gives 7.8 to 12.1
       Ohm a unit and Rp with every bit on of 257.7 Ohm against 205.2 before.
     - the RC record in the design notes ("Bank wiring resistance, before and
       after the repair"): core bench and bank_q deck of corners/core_rc.toml
       at ss_cold, run once outside CI on the layouts of commits 44646de and
       dbf8cb6. Sign-off still extracts capacitance only.
   * - P6
     - The tail's path and return exceed the kit's current densities at 5 mA,
       and the tie ring carries the return.
     - high, reliability
     - The tail's risers, bar and segment nets are sized for code 15 at
       ff_hot (5.2 mA), the DAC returns on a Metal5 plate to a 12 um Metal5
       VSS pin apart from the tie ring, and the pair and the DAC each have a
       p+ guard ring of their own.
     - row current_density (rules.current_density_violations, 0, worst ratio
       0.96 of the kit's figures) in signoff/sentank_core.toml; the narrow,
       wide, unlabelled, feed and via-count cases of ``tests/test_rules.py``.
   * - P7
     - The bank's control lines run under one tank node, so their coupling
       to OUTP and OUTN differs by up to a factor of two.
     - low to medium
     - Each control line runs as a mirrored pair joined by rows across the
       whole cell under a Metal4 VSS shield, and the tie row above the pair
       is raised to Metal3 across the drain buses.
     - row control_coupling (core.coupling_worst_pct, at most 10%, printed for
       every line by benches/coupling.py after the core bench) in
       signoff/sentank_core.toml.
   * - P8
     - The kit's DRC deck misses two wide lines that face each other.
     - tool
     - The pending row kit_deck_wide_facing_lines is a tool row that names
       the case, the command and what the deck printed.
     - tests/cases/kit_deck_case.py writes the case and, with ``--run``,
       runs the deck on it in deep and flat mode; ``benches/rules.py`` (row
       wide_metal_spacing) stands in.
   * - P9
     - The model reads 1.30% low in frequency and 11.7% low in amplitude at
       ff_hot and the calibrated tail code 0, because it has no conductance
       term in frequency or amplitude and is compared only at tail code 1000.
     - major for the model's users
     - Open: the model's refit at the calibrated codes, with the
       impulse-sensitivity method.
     - not covered yet; model_frequency compares at tail code 1000 only.
   * - P10
     - The comparator is clocked after DONE, and its kicks reach the tank
       through the detector's coupling capacitors.
     - minor
     - Open: the comparator's clock stopped after DONE, with the frequency
       readout.
     - not covered yet.
   * - P11
     - The IP draws current with EN low.
     - minor for a wearable
     - Open: a power-down state under 1 uA with its wake-up time, with the
       frequency readout. The unit diodes added for P1 raise the EN-low
       current (idd_off_ma in the calibrate bench).
     - not covered yet.
