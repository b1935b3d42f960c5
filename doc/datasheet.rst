.. ============================================================================
.. datasheet.rst : Paucap product datasheet
.. ============================================================================

Paucap datasheet
================

.. include:: electrical.rst
   :end-before: .. electrical-start

1. Description
--------------

Paucap is a 10-bit capacitance-to-digital converter hard macro for IHP SG13G2.
It reads one off-chip capacitive pressure or humidity sensor by successive
approximation in the capacitance domain, and its code moves by no more than
1 LSB while the pad and cable parasitic C_P on the sense pin swings from 0 to
16 pF. One LSB is one fine unit u of the on-chip MIM array, so the gain is a
ratio to that unit, and the sensor hub calibrates the absolute gain. The
input range is 993 fine units (15 coarse units of 62 fine units, and 63). At
the convert bench's measured unit this is |scale_typ| at typical
(u = |unit_typ|), |scale_slow| at slow (|unit_slow|) and |scale_fast| at fast
(|unit_fast|), from |run|. The macro runs from 1.08 to 1.32 V and from -40
to 125 C with a 1 MHz clock, 16 clocks per conversion (62.5 kS/s). Weight and
offset are trimmed in production and applied by the logic.

The sensor's driven plate is switched between vref and vss by ``excdrv``;
its other plate is the sense node V_X, which carries C_P, both capacitor
arrays, the test unit and the input of the amplifier chain. During reset the
switch ``azsw`` closes the first inverter I1 around itself, so V_X settles to
I1's trip point and the chain's offset is stored on the input capacitance.
What remains of the switch's injected charge is then a constant input charge,
not one that scales with C_P. I1 runs from a rail held by a flipped voltage
follower at the level of a replica; the gates that set that rail and I1's
PMOS input (which takes V_X through a 4 pF capacitor) are sampled while the
logic's bias hold is high and held through the conversion, from 1.5 clocks
before the switch opens (half a clock after the long reset that follows
rst_n). Ten trials follow, four coarse (8, 4, 2 and 1
units of 62) and six fine (32 down to 1), each decided by a StrongARM latch
at the end of the five-stage chain. Every plate driver runs from ``vref``,
the chain, switch and latch from ``vdda``, and the logic and its buffers
from ``vddd``.

The block diagram below shows the signal path. Each logic signal is buffered
again on the rail of the block that it drives.

::

                R_s (sensor)
  exc  o------/\/\----||----------+---- sense (V_X) ---------------------+
   ^                 C_S          |                                      |
   |                            C_P (0-16 pF)         +------+   i1o   +-+---------------------+
 [excdrv] (vref)                  |                   | azsw |---------| chain: I1 -> I2 .. I5 |
   ^                              |                   +------+         +-----------+-----------+
   |        +--------------+------+-------+------------+                  out4, out5| (vdda)
   |        |              |              |            |                            v
   |  [cdac_coarse]   [cdac_fine]    [test unit]   [pedestal]                  [latch] StrongARM
   |   15 ccoarse_unit  6-bit, 16 fF   ccoarse_unit  1/2 unit                        | cmp
   |   bits 8/4/2/1     units          (62 units)    in cdac_fine                    v
   |   (drivers on vref)                                                      [paucap_ctrl] (vddd)
   +-------- az bh exc test ped bc[3:0] bf[5:0] lclk  <----------------------  clk rst_n start
                                                                              mode weight offset
                                                                              -> code done

2. Pins
-------

The macro has two parts: the analog top ``paucap`` and the conversion logic
``paucap_ctrl``, joined by the control signals and ``cmp``. The table below
lists the pins of both. Every logic input of the analog top enters through a
two-inverter buffer on vddd.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 64

   * - Pin
     - Direction
     - Domain
     - Description
   * - ``vdda``
     - supply
     - vdda
     - Chain, auto-zero switch and latch, 1.08 to 1.32 V.
   * - ``vref``
     - supply
     - vref
     - Charge reference: every plate driver (excitation, fine and coarse
       bits, pedestal, test unit), 1.08 to 1.32 V. Its ripple within a
       conversion is limited (section 5).
   * - ``vddd``
     - supply
     - vddd
     - Logic and the buffers of the logic signals, 1.08 to 1.32 V.
   * - ``vss``
     - ground
     - all
     - Common ground.
   * - ``sense``
     - analog in
     - vdda
     - The sensor's sense plate (V_X). C_P from 0 to 16 pF.
   * - ``exc``
     - analog out
     - vref
     - Drives the sensor's other plate between vref and vss.
   * - ``en_i``
     - in
     - vddd
     - Chain and bias enable, high for operation. The converter benches hold
       it at vddd, and its low state is not characterized.
   * - ``az_i``
     - in, from logic
     - vddd
     - Auto-zero switch, high = closed (reset).
   * - ``exc_i``, ``test_i``, ``ped_i``
     - in, from logic
     - vddd
     - Excitation, test unit and pedestal plates, high = at vref.
   * - ``bc3_i`` ... ``bc0_i``
     - in, from logic
     - vddd
     - Coarse bits (8, 4, 2 and 1 coarse units), high = plate at vref.
   * - ``bf5_i`` ... ``bf0_i``
     - in, from logic
     - vddd
     - Fine bits (32 down to 1 fine unit), high = plate at vref.
   * - ``lclk_i``
     - in, from logic
     - vddd
     - Latch clock, one pulse a trial.
   * - ``cmp``
     - out, to logic
     - vddd
     - Decision: high when V_X is above the trip point, so the DAC charge is
       too large.
   * - ``clk``
     - in
     - vddd
     - 1 MHz conversion clock.
   * - ``rst_n``
     - in
     - vddd
     - Asynchronous reset, low active. Aborts a conversion.
   * - ``start``
     - in
     - vddd
     - Starts a conversion (section 3).
   * - ``mode[1:0]``
     - in
     - vddd
     - 00 convert, 01 measure zero, 10 measure test, 11 raw.
   * - ``weight[6:0]``
     - in
     - vddd
     - Trimmed weight of one coarse unit in fine LSB (62 nominal).
   * - ``offset[5:0]``
     - in
     - vddd
     - Trimmed offset in fine LSB.
   * - ``code[9:0]``
     - out
     - vddd
     - Result, held until the next conversion ends. 0 after rst_n.
   * - ``done``
     - out
     - vddd
     - High for one clock when ``code`` is updated.

3. Operation
------------

Between conversions the macro rests in reset: the switch is closed, the
sensor's driven plate, the test unit and the pedestal sit at vref and every
DAC plate at vss. A conversion opens the switch, and half a clock later
drops the excitation and the pedestal and sets the coarse MSB trial in the
same instant. The charge balance at V_X is C_S + C_ped = C_coarse,on +
C_fine,on with every plate swinging between vss and vref, so the code does
not depend on the DC level of vref. The pedestal (half a fine unit) makes the result round to the nearest
code. A trial bit is kept while the DAC charge is still below the sensor's.

The mode selects what is excited and how ``code`` is formed. It is latched
with ``start``, so a change takes effect at the next conversion.

.. list-table::
   :header-rows: 1
   :widths: 8 16 36 40

   * - mode
     - Name
     - Excited
     - ``code``
   * - 00
     - convert
     - sensor and pedestal; 10 trials
     - clamp(coarse x weight + fine - offset, 0, 1023)
   * - 01
     - measure zero
     - pedestal only; coarse held at 0; 6 fine trials
     - raw fine code (0 to 63)
   * - 10
     - measure test
     - test unit (62 fine units) and pedestal; coarse held at 0; 6 fine trials
     - raw fine code, 62 expected
   * - 11
     - raw
     - sensor and pedestal; 10 trials
     - {coarse[3:0], fine[5:0]}

``start`` is sampled at the rising edge of ``clk``. It is taken in idle and
during the 16-clock reset that follows the release of ``rst_n``; in the
second case the conversion begins as soon as that reset ends. ``mode`` is
latched at the edge that takes ``start``. ``start`` is ignored during a
conversion, so a conversion always runs to its end, and a ``start`` held high
runs conversions back to back. Only ``rst_n`` aborts a conversion: it returns
every plate and the switch to the reset state, clears ``code`` and begins the
16-clock reset again. This handshake is checked by the sign-off row
``logic_handshake`` (section 4).

4. Electrical characteristics
-----------------------------

The sign-off runs every row at three corners of process, supply and
temperature, listed below. LSB is one fine unit. vref and vddd equal vdda at
each corner.

.. list-table::
   :header-rows: 1
   :widths: 24 14 14 12 36

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Passives
   * - typ_1p20V_27C
     - tt
     - 1.20
     - 27
     - typical
   * - slow_1p08V_m40C
     - ss
     - 1.08
     - -40
     - resistors, MIM and HBT at wcs
   * - fast_1p32V_125C
     - ff
     - 1.32
     - 125
     - resistors, MIM and HBT at bcs

Mismatch rows run the typical corner with fixed-seed samples. Rows with
source "extracted core" simulate the whole converter as transistors, with the
four drawn cells (``chain``, ``latch``, ``cdac_fine``, ``ccoarse_unit``) from
their C-only extraction and ``excdrv``, ``azsw``, the buffers and the
decoupling from their schematics, and the logic through Icarus co-simulation.
The sign-off's own status text for these rows reads "on the schematic".
"Model" rows come from the real-number model with parameters from block runs
at the same corner, "RTL" rows from Icarus runs of the logic, and "flow"
rows from the kit's stock OpenROAD flow. A row that has no figure in the run
is marked "not measured".

.. include:: electrical.rst
   :start-after: .. electrical-start
   :end-before: .. electrical-end

The curves below come from the same run. The transfer curve and the
linearity are the model bench's C_S ramp in steps of 0.05 fine units at
typical, after its own trim.

.. figure:: code_vs_cs.png
   :alt: code against C_S at typical

   Code against C_S at typical, model after trim. From the model bench of
   |run|; drawn by ``tools/datasheet_plots.py`` (``make datasheet``).

.. figure:: inl_dnl.png
   :alt: INL and DNL against code at typical

   INL and DNL against code at typical, model after trim, against the
   end-point line over codes 0 to 993. From the model bench of |run|; drawn
   by ``tools/datasheet_plots.py`` (``make datasheet``).

.. figure:: cp_shift.png
   :alt: code shift against C_P at each corner

   Code shift against C_P at C_S = 1, 8 and 14 pF, before trim, extracted
   core, at each corner. The band is the 1 LSB limit. From the cp_shift and
   cp_shift_edges benches of |run|; drawn by ``tools/datasheet_plots.py``
   (``make datasheet``).

.. figure:: energy.png
   :alt: energy of one conversion by supply at typical

   Energy of one conversion by supply at typical, C_S = 15 pF and
   C_P = 16 pF, over one whole 16-clock period. From the energy bench of
   |run|; drawn by ``tools/datasheet_plots.py`` (``make datasheet``). The
   logic runs in co-simulation and draws no current, so vddd holds only the
   buffers.

The chain's noise at the trim point is at most |noise_bound| rms, its input
noise at 52 pF at typical (|noise_run|, a .noise estimate with the
auto-zero's weighting): the trim point's node is smaller, and the noise
referred to the input charge falls with the node's capacitance. With the
quantization noise this gives at least |enob| effective bits, and over the
energy row's conversion (|run|) the figure of merit E / 2^ENOB is at most
|fom_fj| a conversion step; ``tools/datasheet_tables.py`` computes both.

5. Reference ripple
-------------------

The sensor's charge is set by vref when ``exc`` falls and the DAC's charge at
each decision, so vref must not move within a conversion. A change dV between
the two moves the code by (C_S/u + 62.5) dV/vref LSB. The supply_step bench
steps vref by 2 mV just after the excitation falls and reads the move of the
last decision's residue; the generator scales that figure to full scale
(993 units). For at most 0.5 LSB at full scale, vref must hold within
|ripple_mv| over a conversion at every corner. The on-chip MIM decoupling of
vref is part of the bench, so this limit applies to what the supply itself
does within one conversion (droop, noise, steps). A 2 mV step on vdda at the
same instant is the sign-off row ``supply_step`` (section 4).

.. include:: electrical.rst
   :start-after: .. ripple-start
   :end-before: .. ripple-end

6. Trim procedure
-----------------

Weight and offset are measured once per part at 1.2 V on every supply and
27 C, and held by the sensor hub on the ``weight`` and ``offset`` pins.

1. Apply 1.2 V to vdda, vref and vddd at 27 C with the sensor connected,
   release ``rst_n`` and let the 16-clock reset pass.
2. Run 15 conversions in mode 01 (measure zero). The median of their codes
   is the zero-input code; ``offset`` = zero-input code.
3. Run 15 conversions in mode 10 (measure test). The median of their codes
   is the test-mode code; ``weight`` = test-mode code - zero-input code.
4. Apply both to the pins and convert in mode 00.

The median is taken because one reading can be moved by the chain's noise,
at most |noise_bound| rms at the trim point (section 4; ngspice transient
runs carry no device noise). On the model with its noise on, |trim_parts|
parts trimmed with medians of 15 gave a different trim from the noise-free
one in |mistrim_median| of cases, and with single readings in
|mistrim_single| (model bench of |run|); the model's noise at the trim point,
|model_noise| rms, is a lower estimate, since the model holds the chain's
sampled noise constant in volts below 52 pF, and the 52 pF figure bounds it.
The trim at each process corner and mismatch sample on the transistors, one
reading per mode, is tabulated in Paucap production trim, written by
``make trim``.

7. Timing
---------

The clock is 1 MHz. A conversion in mode 00 or 11 takes 16 clocks and one in
mode 01 or 10 takes 12 (six trials), back to back. The table below gives the
events of a conversion in mode 00 in clocks from the rising edge S that
takes ``start``. Outputs change at rising edges, and the latch fires in the
low half of the clock.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Clock
     - Event
   * - S
     - ``start`` sampled, ``mode`` latched; reset continues (switch closed)
   * - S + 3.5
     - switch opens
   * - S + 4
     - ``exc`` and the pedestal fall (the test unit instead of ``exc`` in
       mode 10); coarse MSB trial set
   * - S + 5.5
     - latch fires on the first trial, which has settled 1.5 clocks
   * - S + 5 + k
     - trial k set (k = 1 to 9); the latch fires half a clock later
   * - S + 15
     - ``code`` updated and ``done`` high for one clock; ``exc``, the
       pedestal and the test unit return to vref
   * - S + 15.5
     - coarse bit 3 falls to vss
   * - S + 16
     - coarse bits 2 and 1 fall; the next ``start`` can be taken
   * - S + 16.5
     - coarse bit 0 and the fine bits fall
   * - S + 17
     - switch closes

The DAC plates fall in three groups half a clock apart because the sensor's
series resistance delays its charge: one edge of the whole DAC would take V_X
below ground. Back to back, the next conversion's switch opens at S + 19.5,
so the switch is closed for 2.5 clocks between conversions. In modes 01 and
10 the trials are the six fine bits, the first of which appears at S + 4.5,
``code`` is updated at S + 11, the fine bits fall at S + 12.5 and the switch
closes at S + 13. After ``rst_n`` is released, the first rising edge is edge
0 and the reset lasts 16 clocks. A ``start`` taken in that time opens the
switch at 15.5 and updates ``code`` at edge 27. When ``start`` is taken twice
in that time, the first one's ``mode`` is kept. The logic bench (row
``logic_bench``) checks these event times in every mode: the excitation step
4 clocks after the edge that takes ``start``, ``done`` 15 clocks after it (11
in modes 01 and 10), the three falling groups and the switch's closing after
``done``, and the 2.5 clocks of closure between back-to-back conversions.

8. Core layout
--------------

The four cells of the core are drawn, each by one Magic Tcl script. Both
arrays are built from one 16 fF unit cell on a 4.72 um pitch with the same
local wiring and a ring of dummies, ``cdac_fine`` in common centroid. The
latch's input pair is interdigitated. In the chain V_X runs on one metal3
track between vss shields from the top plate of I1's coupling capacitor to
its NMOS input, I1 stands next to I2, and the hold capacitors of the sampled
bias stand over their switches; the three MIM capacitors of I1 and its bias
take most of the chain's area. The table below gives each cell's area from
the sign-off's figures in |run|.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Cell
     - Area (um^2)
     - Instances in the macro
   * - ``chain``
     - 30944.2
     - 1
   * - ``latch``
     - 1245.2
     - 1
   * - ``cdac_fine``
     - 3002.7
     - 1
   * - ``ccoarse_unit``
     - 2826.6
     - 16 (15 in ``cdac_coarse`` and the test unit)

The drawn cells add up to 80 418 um^2 as instantiated. The top level
(``paucap``, with ``excdrv``, ``azsw``, the logic buffers, the decoupling
and the routing) is not drawn, so the macro's outline is not given yet. The
logic goes through the kit's stock OpenROAD flow on its own (the flow bench
of |run|): 546 standard cells on a core of 9 208.1 um^2, routed with no
violation, with 8.39 ns of setup and 0.092 ns of hold slack at the worst of
the flow's slow and fast corners with a 5 % derate. The idle registers are
clock-gated by seven of the kit's integrated clock gates, each open only on
the edges where its registers may change. Its power at the kit's typical
Liberty, with the switching activity of the routed netlist converting on the
model, is 1.21 uW, 0.0194 nJ a conversion, within the plan's 0.02 nJ; the
energy row (the transistors alone) leaves it out.

.. figure:: core_layout.png
   :alt: drawn cells of the core

   Drawn cells of the core at one scale, made by ``make pictures`` with
   ``tools/layout_png.py`` from the layouts of commit ``c60078b``.

9. Known limits
---------------

The rows and budgets below are not met, and each stays listed with its best
figure and its reason. A structural one comes first: the kit's MIM corners
scale only the area term of the unit, not its edge term, so at the fast
corner the unit is smallest and the full scale of 993 units falls below
15 pF (section 1). The 15 pF point of ``codes_corners`` then lies above full
scale at fast, and ``codes_in_range`` judges the other four points there. The
analysis is kept in Paucap architecture, section Known structural limit.

.. include:: electrical.rst
   :start-after: .. limits-start
   :end-before: .. limits-end
