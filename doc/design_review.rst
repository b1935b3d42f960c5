.. ============================================================================
.. design_review.rst : design review of the Paucap plan
.. ============================================================================

Paucap design review
====================

1. Method
---------

The plan was reviewed twice before and during the first transistor work, by
reviewers who had no part in it and read only the specification, the plan,
the locked limits and the kit's model files. Each finding below is a fault
that a concrete case shows. The first round (R1 to R10) was worked by hand
and its fixes went into the plan before any circuit existed. The second round
(S1 to S3) was also worked by hand, and each case was then run in the
shortest simulation that shows it. The third round (E1 to E8) was held on the
first transistor design: its netlists and one conversion's waveforms were
read, the sign-off run was repeated, and the converter was run at seven
process, supply and temperature crossings. The fixes of that round were read
once more, and four of them were broken and repaired (F1 to F4). The fourth
round (G1 to G6) was held on the drawn core, the model and the logic: a
clean-clone sign-off run, the chain's netlist and noise records read, and
codes converted at ten sensor and parasitic values that no bench uses. The
fifth round (H1 to H7) reviewed the chain's own budgets: I1's rail, trip
point, gain, bandwidth, held bias and one bench's operating point, by reading
and three short ngspice runs of I1 on the schematic.

2. Findings
-----------

The table gives each finding with its failing case, its severity, the fix and
the test or run that covers it. Status as of now is kept in the review table
of the documentation (Review status).

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A coarse unit drawn inside the core's grid leaves the other 15 coarse
       units and the test unit schematic; 0.1 fF of bottom-plate coupling per
       cell puts coarse 15 about 5.8 LSB high and can read the weight as 61.
     - high
     - ``ccoarse_unit`` is its own cell and every coarse unit, the test unit
       included, is an instance of it; one unit cell for both arrays.
     - ``ratio``, ``codes``
   * - R2
     - Several analyses in one ngspice process with the Icarus logic restart
       it wrongly or crash.
     - high
     - One ngspice process per condition; a second analysis or a second
       logic instance in one process is refused by the simulator (run
       below), so benches use sequential conversions in one transient.
     - ``codes``, ``temp_shift``, ``vdd_shift``, ``ratio``
   * - R3
     - At the fast corner the unit is 14.45 fF, so 15 pF reads above 1023
       and hides the other four points in the worst of five.
     - medium
     - The point stays a listed miss; ``in_range_error_lsb`` and the rows
       ``codes_in_range`` and ``codes_in_range_mismatch`` judge the others.
     - ``codes``
   * - R4
     - INL against C_S over the mean fine unit reads the array's gain error
       as INL, and 30 codes above 993 read as missing.
     - medium
     - End-point INL and DNL over codes 0 to 993; gain error printed apart.
     - ``model``
   * - R5
     - The start-up figure could score a conversion begun half-way up the
       supply ramp, and V_X can start far from V_M after power-up.
     - high
     - rst_n is released 1 us after the supplies settle; the logic runs a
       16-clock reset after rst_n; no initial conditions.
     - ``powerup``
   * - R6
     - A mid-rail NMOS switch is too resistive at slow and cold, and a wide
       one leaks nanoamps at fast and hot.
     - high
     - NMOS T-switch whose middle node is held at a V_M replica while open.
     - ``az_loop``, ``cp_shift``, ``temp_shift``
   * - R7
     - The integer trim leaves a residual offset eps, and the weight reads
       wrong once abs(eps + delta) reaches 0.5.
     - high
     - eps kept under 0.2 LSB; the ratio bench prints the zero-input code.
     - ``ratio``, ``codes``
   * - R8
     - With V_M up to 0.55 vdda, V_X reached 1.02 vdda at C_S = C_P = 0,
       where a PMOS switch at V_X conducts.
     - medium
     - V_M in 0.4 to 0.5 vdda and an NMOS-only switch at V_X.
     - ``cp_shift``, ``convert``
   * - R9
     - The half-clock decision window was overspent at slow with 51 pF.
     - medium
     - 60 ns DAC settling, 400 ns chain resolution, a 0.1 LSB decision term.
     - ``codes``, ``cp_shift``
   * - R10
     - About 110 conversions at 90 s each exceed the CI budget.
     - medium
     - One conversion in at most 60 s on one core; quiet reset at the
       operating point; six-trial trims.
     - CI wall time
   * - S1
     - One trim reading with noise: at eps = 0.2 and delta = 0.01 a
       0.1 LSB rms decision noise flips the test or zero reading often
       enough to mistrim several percent of parts by one weight step, which
       is about 15 LSB at 15 pF. Transient runs have no device noise, so no
       transistor bench sees it.
     - high
     - Each trim reading is the median of 15 conversions in its mode. The
       procedure is to be checked on the model with its noise on.
     - ``model``
   * - S2
     - The start and mode handshake was undefined: a mode latched when the
       reset began would convert the sensor in place of the zero reading.
     - high
     - start is sampled in idle and in the reset after rst_n (remembered
       there), mode is latched with it, start is ignored during a
       conversion, and only rst_n aborts.
     - ``handshake``
   * - S3
     - The 15 pF miss at the fast corner also fixes ``codes_mismatch`` at
       its worst, so a seed that mistrims the weight changes nothing there.
     - medium
     - Project row ``codes_in_range_mismatch`` on ``in_range_error_lsb``
       with five samples; the 15 pF miss listed under ``codes_mismatch``.
     - ``codes``
   * - E1
     - The chain's stages were NMOS stages under a PMOS current-source
       header, not inverters. I1 gave 173 uS at 14 uA, took 554 ns at slow
       for 0.1 LSB from the opposite rail at 52 pF, carried the reference's
       flicker into i1o, and sat at 0.29 vdda at fast.
     - high
     - Cascode inverters with both input devices driven, a trip point set by
       a current source; I1's measured time constant at most 48 ns.
     - ``chain_ac``, ``chain_resolve``, ``chain_noise``; ``codes``,
       ``cp_shift``
   * - E2
     - I1's input was a self-cascode stack of three devices on V_X, 37 um^2
       of thin-oxide gate. At fast a 1 pF sensor read 71 at C_P = 0 and 69
       at 16 pF.
     - high
     - Only I1's input pair on V_X; a leakage budget of 0.1 LSB over a
       conversion; the C_P shift also at 1 pF and 14 pF.
     - row ``cp_shift_edges``; ``chain_leak``; ``temp_shift``
   * - E3
     - vdda set the charge of both the sensor and the DAC, at two different
       moments, so a 3 mV step inside a conversion moved an 8 pF code by one.
     - high
     - A vref pin for the plate drivers, decoupled on chip; the trip point
       moves by at most 0.1 of a vdda step.
     - row ``supply_step``; the datasheet's ripple limit
   * - E4
     - ``en`` from a vddd buffer drove PMOS gates on vdda; with vdda at
       1.32 V and vddd at 1.08 V about a quarter of the chain's current was
       lost.
     - medium
     - Every logic signal is buffered again on the rail of the device it
       drives.
     - crossing runs ``vdda_high`` and ``vdda_low``; ``chain_idd``
   * - E5
     - The energy window ended at the edge where exc returns and missed the
       largest draw of the conversion.
     - low
     - One whole 16-clock period holding both excitation edges, from all
       three supplies.
     - ``energy``
   * - E6
     - The DAC plates fell 5 ns before exc rose at the end of each
       conversion, and V_X reached -0.78 V at fast.
     - high
     - exc, ped and test return first; the DAC plates fall after them.
     - row ``sense_window``
   * - E7
     - The fine unit was summed from device parameters by instance path,
       which extraction renames.
     - high
     - The fine unit is measured by charge on the converter's own array in
       the conversion run.
     - ``convert``, ``codes``, ``powerup`` on the extracted core
   * - E8
     - At ss, 1.08 V, 125 C the chain took 684 ns for 0.1 LSB from the
       opposite rail at 52 pF.
     - high
     - The resolution budget holds at that crossing too.
     - row ``chain_resolve_slow_hot``
   * - F1
     - A trip point in 0.4 to 0.5 vdda cannot also move by at most 0.1 of a
       vdda step.
     - medium
     - The window is replaced by the floor it protects, V_M1 at least
       0.25 vref + 0.15 V.
     - ``chain_ac``, ``chain_vdda_step``
   * - F2
     - A sense-window row on the 8 pF conversion passes whatever the chain
       does; the lowest V_X comes at 15 pF with no C_P.
     - medium
     - The row runs at C_S = 14 pF, C_P = 0 with a 0.15 V floor.
     - row ``sense_window``
   * - F3
     - A supply-step row on a difference of two integer codes passes up to
       2 LSB.
     - medium
     - The bench prints the change of the last residue in LSB.
     - row ``supply_step``
   * - F4
     - 400 ns cannot follow from A0 C_out/gm of 80 ns, since leaving the rail
       takes longer than the small-signal time constant.
     - medium
     - I2 to I5 get about 150 ns, so I1's measured time constant is at most
       48 ns.
     - ``chain_resolve``
   * - G1
     - I1's NMOS input, 0.12 um^2 for the V_X leakage budget, sets the
       chain's noise with its flicker: 0.29 / 0.27 / 0.39 LSB rms (typ /
       slow / fast) at 52 pF against 0.1.
     - high
     - Size the input for noise against the leakage budget taken as charge
       over a conversion; the chain's current budget is 60 uA at tt.
     - ``chain_noise``, ``chain_leak``, ``model``
   * - G2
     - The noise estimate stands the auto-zero in as a brick wall at 10 kHz.
     - medium
     - Weight the output density by the auto-zero's correlated double
       sample for the first and last decision, plus the sampled term.
     - ``chain_noise``
   * - G3
     - I1's first pole is 179-278 ns against 48 ns, the extracted chain does
       not resolve at ss, 1.08 V, 125 C, and V_M1 is 0.375 V at fast, so V_X
       dips to 0.088 V in the first trial at C_S = 14 pF.
     - high
     - The same redesign of I1.
     - ``chain_ac``, ``chain_resolve``, rows ``sense_window`` and
       ``chain_resolve_slow_hot``
   * - G4
     - 15 pF lies above full scale at the kit's cap bcs corner with the
       specified 16 fF unit (14.94 fF extracted there).
     - structural
     - The lock marks ``codes_corners`` out of reach with its three attempt
       records; it still runs and prints as unmet.
     - ``codes``
   * - G5
     - The logic's registers and clock tree, clocked every cycle, take
       0.082 nJ a conversion against 0.02 nJ.
     - low
     - Clock gating of the idle registers.
     - ``flow`` (power at the typical Liberty)
   * - G6
     - The plan gave a 4-clock reset, was silent on two starts within one
       reset, and gave every mode 16 clocks.
     - low
     - The plan follows the logic: 2.5 clocks closed between back-to-back
       conversions, the first start's mode kept, measure modes in 12 clocks.
     - ``logic_bench``; datasheet, section 7
   * - H1
     - I1's rail a1 is a current-source node held only by the replica's
       54 uS: 7.1 / 8.2 / 7.5 kOhm at 10 kHz (typ / slow / fast); the PMOS
       input gives 37 of its 122 uS, and about 0.69 of the header's and the
       reference's noise current reaches the core. A capacitor cannot hold
       the node in the auto-zero's band (100 pF is 16 kOhm at 100 kHz).
     - high
     - a1 held by a flipped voltage follower under a constant header
       current, at a replica's level; the follower's loop compensated at its
       shunt's gate.
     - rows ``a1_impedance``, ``shunt_pm``, ``startup`` and
       ``chain_vdda_step`` (chain); ``chain_ac``, ``chain_noise``; row
       ``supply_step``
   * - H2
     - V_M1 at fast is the NMOS input's V_GS at the core's current; the
       drawn 0.6/0.2 um input gives 0.459 V there against the 0.48 V floor.
     - high
     - NMOS input sized for its V_GS over corners, at least 20 mV above the
       floor at every corner.
     - ``chain_ac``; row ``sense_window``
   * - H3
     - A0 at fast: MP1 and MPC1 in triode at ff, 125 C; a stiff rail alone
       gives A0 = 91. An n-well on raw vdda moves V_M1 with vdda.
     - medium
     - a1 set so that both PMOS devices stay saturated at fast; no well on
       vdda under I1.
     - ``chain_ac`` at fast
   * - H4
     - R_out is 3.3 MOhm at slow and 0.34 MOhm at fast: a time constant held
       to 48 ns at slow leaves a wide noise band at fast.
     - medium
     - I1's bandwidth bounded by a load from i1o so that its time constant
       lies in 30-48 ns at every corner.
     - ``chain_ac``, ``chain_noise``
   * - H5
     - A held bias gate droops by its gate current over a conversion, about
       0.7 LSB of V_M1 for 44 um^2 on 2 pF at fast (hand estimate); a slow
       RC instead keeps each saturating trial's kick.
     - high
     - Gates sampled in reset and held through the conversion on MIM,
       opening at least half a clock before the auto-zero switch (logic
       output ``bh``); held gate area and hold capacitance sized for a droop
       under 0.1 LSB at fast, printed.
     - row ``hold_droop`` (chain); ``chain_resolve``; ``logic_bench``,
       ``reset``, ``flow``
   * - H6
     - The chain's noise record says 400 uS cannot be had within 60 uA; the
       chain drew 20.4 uA at typ.
     - low
     - Current is not the limit; the 60 uA budget stands.
     - ``chain_idd``
   * - H7
     - chain_out_cm's operating point converged only by ngspice's transient
       fallback.
     - low
     - A converging operating point or a settled transient.
     - row ``chain_out_cm`` (chain)

3. Runs
-------

The second round's cases were run as follows.

* S2: ``benches/handshake.sh`` runs the logic in Icarus around a
  charge-balance comparator. It changes the mode pins the clock after a
  one-clock start pulse, raises start during a conversion and during the
  reset after rst_n, and aborts with rst_n.
* S3: the ``codes`` bench prints each point and ``in_range_error_lsb``.
* R2: a deck with two transients on one Icarus image
  (``tests/cases/cosim_second_analysis.sp``) prints "This VVP simulation has
  already run and can not be reused" and reads a stale output in the second
  transient; two d_cosim instances of one image in one deck fail the same
  way. A second conversion is therefore a second conversion of the same
  logic run, and a second condition a second ngspice process.
