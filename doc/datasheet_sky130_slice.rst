==========================================
RAPTIL SAR slice on SKY130, datasheet
==========================================

The slice converts a differential input to 8 bits in 9 comparisons with
splitting-combined monotonic switching. Release 2 part 1 delivers the capacitor DAC
``sar_cdac``, the SAR state machine ``rtl/sar_logic.v`` and the behavioural loop
that turns the DAC's extracted weights into the converter's DNL, INL and SNDR. The
block is signed off by ``signoff/sky130_slice.toml``, whose comparator, reference
buffer, driver and slice rows stand in ``signoff/pending`` until those cells exist.

1. Conversion
=============

1.1 Step weights and code
-------------------------

Each side holds 128 units of the 2.5 um MIM unit: 127 on switched groups and one
dummy unit at VREFN. One unit moved on one side changes the differential input of
the comparator by one LSB of the span, which is 2 a (VREFP - VREFN) with a the
array gain Cs / (Cs + Cp). The step weights below are written once, in
``rtl/sar_logic.v``, and the behavioural loop reads them from there.

.. list-table:: Step weights
   :header-rows: 1

   * - Step
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
   * - Weight (units)
     - 60
     - 32
     - 16
     - 8
     - 5
     - 3
     - 2
     - 1
   * - Groups a side
     - 60a + 60b
     - 32a + 32b
     - 16
     - 8
     - 5
     - 3
     - 2
     - 1
   * - Redundancy (units)
     - 8
     - 4
     - 4
     - 4
     - 2
     - 1
     - 0
     - 0

The first comparison (s0) takes the sign of the sampled input without any
switching, and decision s(k-1) sets the direction of step k. The code is
127.5 + 60 s0 + 32 s1 + 16 s2 + 8 s3 + 5 s4 + 3 s5 + 2 s6 + s7 + 0.5 s8 with every
s equal to +1 or -1, so it runs from 0 to 255.

In reset the "a" half of each split group sits at VREFP and the "b" half at
VREFN, and every unsplit group sits at VREFP. When the P side is found high, the P
side's "a" half falls to VREFN and the N side's "b" half rises to VREFP, so a split
step leaves the common mode in place. An unsplit step lowers the higher side's group
from VREFP to VREFN. The comparator's common mode therefore moves by the 35 units of
the unsplit groups only, 72.4 % less than plain monotonic switching of the same
weights (1 - 35/127), against about 72 % in "A 29mW 5GS/s Time-interleaved SAR ADC
... Based on Digital-Mixing", section "Calibration Method and the ADC Architecture".

1.2 SAR state machine
---------------------

``rtl/sar_logic.v`` runs a frame of 12 bit-clock cycles at 300 MHz: 3 cycles of
tracking and 9 comparisons. The comparator evaluates while ``clk`` is high, and the
logic reads each decision at the falling edge and moves the bottom plates right
after it, so that they settle in the low half. Every output changes only after a
falling edge. Tracking starts at the falling edge that reads s8, which also returns
the bottom plates to reset, and ends at the falling edge of the third cycle, so the
sampler opens half a cycle before the sign comparison.

.. list-table:: SAR logic ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``clk``
     - in
     - bit clock, comparator evaluates while high
   * - ``rst``
     - in
     - active-high reset to the first tracking cycle
   * - ``comp``
     - in
     - decision, 1 when the P top plate is above the N top plate
   * - ``track``
     - out
     - high for the 3 tracking cycles
   * - ``boost``
     - out
     - high for the last 2 tracking cycles
   * - ``p_ref[9:0]``, ``n_ref[9:0]``
     - out
     - group states of each side, 1 at VREFP, in the order 60a, 60b, 32a, 32b, 16, 8, 5, 3, 2, 1
   * - ``code[7:0]``
     - out
     - code of the last conversion
   * - ``valid``
     - out
     - high for one cycle when a new code is presented

The Icarus testbench ``tests/cases/sar_logic_tb.v`` converts the centre of every
code with a behavioural comparator, and checks the direction of every group move,
the common mode of the split steps and the timing of ``track``, ``boost`` and
``valid``. ``tests/cases/sar_cosim.sp`` runs the same logic in ngspice through
``d_cosim`` with ``adc_bridge`` and ``dac_bridge`` delays and edges of 20 ps.

2. Capacitor DAC
================

2.1 Design
----------

``sar_cdac`` places both arrays side by side in one MIM tile of 34 x 10 units:
8 rows of 16 units a side, the N side the mirror image of the P side, and one ring
of dummy units with both plates on AVSS around both. The group map in
``sizes/sky130/cdac.toml`` places every group in point-symmetric pairs about its
side's middle. The units of a group that share a column share one metal-2 wire
under that column, and the generator refuses a map whose column carries more wires
than fit under a unit. Each side's top plate is a metal-4 ladder over its own
bottom plates with one trunk, which leaves the array flanked by grounded metal-4
lines and shielded by metal 5.

Below the array a routing channel gathers each group's column wires on one bus and
takes it to that group's bottom-plate switch. The switches stand in three rows a
side, so that the block is no wider than its array. Each group's path from the
array to its switch adds 2.9 ohm (60a) to 50 ohm (group 1), under 5 % of the
switch's on-resistance at slow_hot. VREFN is AVSS inside the block, which measures
134.1 um x 158.9 um with its samplers.

Each side's top plate samples its input through a bootstrapped NMOS switch,
``sampler_2p0``, placed above the array beside the side's trunk. Its boost capacitor
is charged to AVDD during the conversion. When tracking starts the switch's gate is
joined to the capacitor's top plate while the bottom plate stays on AVSS, so the
gate sits near AVDD and the top plate follows the input without a boosted gate
over the previous sample (third-round finding R3 of the design review). When
``BOOST`` rises, a transmission gate takes the capacitor's bottom plate to the
input, which lifts the gate to about the input plus 0.9 AVDD. The gate is driven by
an inverter that floats on the capacitor, so it discharges into the bottom plate
and never sees AVSS while it is boosted. ``TRACK`` and ``BOOST`` come from the SAR
logic in its own polarity, and the cell makes their complements.

2.2 Ports
---------

The block's pins are listed below in the order of its schematic. Every pin is a
label on metal in the top cell. The top plates, the inputs, the sampler's controls
and AVDD leave at the top edge, toward the comparator, and the gates, VREFP and AVSS
at the bottom edge, toward the drivers.

.. list-table:: sar_cdac pins
   :header-rows: 1

   * - Pin
     - Layer
     - Function
   * - ``TOPP``, ``TOPN``
     - metal 4
     - top plates, to the comparator's inputs
   * - ``BP60A`` ... ``BP1``, ``BN60A`` ... ``BN1``
     - metal 3
     - bottom plates of the P and N groups, for probing and timing runs
   * - ``P60A_GP`` ... ``N1_GN``
     - metal 4
     - gates of each group's switch, GP low connects VREFP, GN high connects VREFN
   * - ``VINP``, ``VINN``
     - metal 3
     - inputs of the samplers
   * - ``TRACK``, ``BOOST``
     - metal 3
     - sampler controls from the SAR logic, high while tracking and while boosting
   * - ``AVDD``
     - metal 3
     - supply of the samplers
   * - ``VREFP``
     - metal 4
     - reference from the buffer
   * - ``AVSS``
     - metal 4
     - ground, VREFN and substrate

3. Measurements
===============

3.1 Weight bench
----------------

The ``linearity`` and ``sar_loop`` rows share one deck on the extracted block.
Every switch is held off and each bottom-plate pin is driven in turn at 1 MHz with
the others at AC ground, so one ngspice run gives the weight of every switched net
on both sides, the capacitance that each switching event charges and the total
capacitance of each top plate. Each top plate carries the comparator's 60 fF input
budget until ``sar_comparator`` exists. The array gain a of a side is the sum of its
switched weights over VREFP times 128/127, because the dummy unit sits on AVSS and
counts as one mean unit.

``linearity`` builds every step from the nets that switch for its decision, so a
split step can weigh differently up and down, finds the transitions of the
behavioural loop without noise, and takes the DNL against the mean code width and
the INL against the endpoint line, in LSB of the span. Each sample also draws one
more group mismatch at the reference library's older MIM coefficient, 2.8 % /
sqrt(area), and prints the DNL of that draw as a stretch row.

``sar_loop`` converts a 4096-point coherent tone (fin = 1901/4096 fs, -0.5 dBFS of
the span) through the same loop with 1 mV rms of comparator noise, the kT/C noise
of the extracted top-plate capacitance at the corner's temperature, and a VREFP node
of 100 pF that each switching event discharges by its extracted charge and that
recovers with a 16 ns time constant until the reference buffer is measured. It also
prints the common-mode swing reduction from the extracted weights.

``sampler`` runs the extracted block with its own switches holding the bottom plates
at their reset levels and the comparator's budget on each top plate. It tracks five
DC levels that step across the full range, so that consecutive samples lie up to
0.93 V apart on a side, and then 64 samples of a full-scale tone at 29/64 of the
sample rate. It prints the SNDR of the held differential samples, the tracking time
constant, and the largest gate-source, gate-drain and drain-source voltage of every
device of both samplers.

.. include:: generated/sky130_cdac.rst

The array gain is lowest at fast_cold, where the MIM units are smallest against the
fixed 60 fF comparator budget, and falls there below the 0.94 that the plan budgets.
The span and the LSB follow a, so this costs input range rather than linearity. The
held-sample SNDR of the samplers is not part of ``sar_loop``, whose loop samples
ideally, and it stays well above the converter's figure at every corner.

The ``msb_unit_removed`` fault moves one unit of the P side's 60a half to AVSS in
the map and in the schematic alike, so LVS still passes, and the ``dnl`` row must
fail. With nominal weights the behavioural loop reads -1.00 LSB at code 128 for it.

3.2 Sampler stress
------------------

The row ``sampler_stress`` of ``signoff/sky130_slice.toml`` holds the largest
gate-source, gate-drain and drain-source voltage of every sampler device at or below
the corner's AVDD, and it is not met. Its best figures, from ``signoff run
signoff/sky130_slice.toml`` on this commit, are in the table of section 3.1. The
large overstress of a boost over the previous sample (about 2.7 V at fast_cold in
the design review) is gone: the boosted gate stays within AVDD of the switch's
channel, and the remainder is 0.065 to 0.075 V of edge excursions inside the cell.

Every attempt is recorded, with its margins at the three corners, its worst device
and its SNDR, in the comment of ``sizes/sky130/sampler.toml``. The main steps are
listed below, with the margins in V at tt, slow_hot and fast_cold from the
sampler's own bench on the extracted cell.

.. list-table:: Sampler stress attempts
   :header-rows: 1

   * - Attempt
     - Change
     - Margin (V)
     - Worst device
   * - 1
     - gate discharged to AVSS through a cascode
     - -0.53 at tt
     - switch gate at 2.58 V over a grounded plate at the sampling edge
   * - 3
     - gate discharged into the boost capacitor's bottom plate by a floating inverter, turn-off kick from TRACK_B
     - -0.131, -0.189, -0.141
     - top_charge, bottom_reset, gate_pass
   * - 8
     - TRACK and BOOST buffered in the cell, OUT dropped straight from the switch
     - -0.157, -0.162, -0.144
     - pass_n, gate_pass (slow_hot SNDR 44 dB)
   * - 12
     - transmission-gate PMOS in a well on IN, node_lift pulls the inverter's input high whenever the plate is low
     - -0.154, -0.213, -0.140
     - pass_n, node_restore (slow_hot SNDR 73 dB)
   * - 20
     - single-finger pass_b_n and track_n, BB and PASS tracks kept apart
     - -0.071, -0.133, -0.075
     - node_drive, node_restore, pass_n
   * - 40
     - node_follow ties the inverter's input to the plate during the boost, smaller boost plate, PASS load of its own
     - -0.070, -0.076, -0.065
     - track_p, node_restore, pass_n

The remaining excursions are three overshoots of 65 to 75 mV on the cell's own control
nodes: TB below AVSS as the boost starts, BB above AVDD as BOOST rises, and PASS
above AVDD at the sampling edge. Each comes from a coupling capacitance of a few
femtofarads onto a node that sits on a rail, and cutting one of them in the netlist
mostly moves the worst device to the next. A CMOS inverter whose input moves always
overshoots its rail a little (25 mV for a 100 ps input ramp into 20 fF at tt), so
the row needs control stages built so that no device sits across the full supply
while its neighbour switches. Attempt 40 traded SNDR for margin: the held-sample
SNDR at slow_hot fell from 68 to 65 dB, which the converter's 44 dB limit can carry.
The row stays in ``signoff/pending`` with its best figure.

3.3 Checks of the project's own code
------------------------------------

The checks below compare each kind of figure that signoff does not simulate with a
hand value or a second implementation.

.. list-table:: Own checks
   :header-rows: 1

   * - Figure
     - Test
     - Compared with
   * - Codes of the loop
     - ``tests/test_sar_model.py``
     - the Icarus run of ``rtl/sar_logic.v`` at the 256 code centres and 1000 seeded inputs
   * - SNDR
     - ``tests/test_sar_fft.py``
     - ideal 8-bit quantizer, 49.4 dB within 0.3 dB at -0.5 dBFS, below 44 dB at +0.5 dBFS
   * - DNL and INL
     - ``tests/test_sar_linearity.py``
     - an array with the N side's 16 group one unit heavy, worked out in the test
   * - Missing MSB unit
     - ``tests/test_sar_linearity.py``, ``tests/test_slice_benches.py``
     - DNL near -1 LSB at mid-scale
   * - Major-carry codes
     - ``tests/test_sar_linearity.py``
     - the codes of the design review, and code 182 turning into 184 with a 6 LSB step-1 shortfall
   * - Array gain and weights
     - ``tests/test_cdac_weights.py``
     - a stand-in netlist with known Cs and Cp on each side
   * - Common-mode swing reduction
     - ``tests/test_sar_linearity.py``
     - 1 - 35/127
   * - kT/C noise
     - ``tests/test_sar_model.py``
     - 64 uV rms differential for 2.0 pF a side at 300 K

4. Runs
=======

The figures above come from ``signoff run signoff/sky130_slice.toml`` on the commit
that carries them, and ``make datasheet`` rewrites the generated tables from that
run.
