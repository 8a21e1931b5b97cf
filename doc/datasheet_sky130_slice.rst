==========================================
RAPTIL SAR slice on SKY130, datasheet
==========================================

The slice converts a differential input to 8 bits in 9 comparisons with
splitting-combined monotonic switching. Release 2 part 1 delivers the capacitor DAC
``sar_cdac``, the SAR state machine ``rtl/sar_logic.v`` and the behavioural loop
that turns the DAC's extracted weights into the converter's DNL, INL and SNDR, and
Release 2 part 2 the StrongARM comparator ``sar_comparator`` (section 4) and
part 3 the reference buffer ``ref_buffer`` (section 5). The blocks are signed off by
``signoff/sky130_slice.toml``, whose driver and slice rows stand in
``signoff/pending`` until those cells exist.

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
of 10 um x 12 um is charged to AVDD during the conversion, and its bottom plate sits
on AVSS. When ``TRACK`` rises, the complement of TRACK pulls the input of an inverter
that floats on the capacitor low, and the inverter joins the switch's gate to the
capacitor's top plate. The gate shares the capacitor's charge and settles at 0.84 to
0.89 AVDD before ``BOOST`` rises, so the top plate follows the input without a
boosted gate over the previous sample (third-round finding R3 of the design
review). When ``BOOST`` rises, a transmission gate takes the bottom plate to the
input, which lifts the gate to 0.74 to 0.84 AVDD over it. The inverter discharges
the gate into the bottom plate when tracking ends, so the gate never sees AVSS while
it is boosted. ``TRACK`` and ``BOOST`` come from the SAR logic in its own polarity,
and the cell makes their complements.

The timing below comes from ``signoff sim signoff/sky130_slice.toml
sampler_tracking``, which runs the extracted array behind the extracted driver
strip in the slice's frame at each corner's process and supply and at -40, 27 and
125 C. Times run from the control's edge at the strip's input.

.. list-table:: Sampler gate during tracking
   :header-rows: 1

   * - Process and supply
     - Gate at half the supply after TRACK (ns)
     - Gate when BOOST rises (V)
     - 90 % of the lift after BOOST (ns)
     - Lift at the end of tracking (V)
   * - tt, 1.8 V
     - 1.05 to 1.21
     - 1.54 to 1.58
     - 0.73 to 1.56
     - 1.37 to 1.49
   * - ss, 1.62 V
     - 1.66 to 1.83
     - 1.42 to 1.44
     - 1.11 to 4.09
     - 1.20 to 1.36
   * - ff, 1.98 V
     - 0.77 to 0.93
     - 1.66 to 1.71
     - 0.53 to 0.92
     - 1.47 to 1.60

The lift falls as the input rises, because the gate node and the capacitor's top
plate carry parasitic capacitance to AVSS, and the bottom plate trails the input
longest near mid-scale, where both halves of the transmission gate conduct least.
The slowest case is ss at -40 C in the step to +0.3 V, whose P side at 1.05 V
reaches 90 % of its lift 4.09 ns after ``BOOST``. Its top plates end tracking
1.94 mV from the input, against the 3.5 mV of the row ``sampler_tracking``, and every
other process, supply and temperature of the run ends within 0.6 mV.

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
     - inputs of the samplers, common mode 0.9 V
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

``sar_loop`` takes its weights from the extracted ``sar_slice``, so the wiring
between the array and the comparator and the real top-plate load are in every
weight. The bottom plates lie inside the slice, so each net is selected through the
drivers: its group's select sits at DVDD and every other select at 0 V, which puts
that net on VREFP and every other on AVSS. ``VREF_IN`` carries 1 V of AC at 10 kHz,
where the buffer follows it, and the weight of the net is the real part of the top
plate's response over the probed VREFP. The comparator hangs on the top plates with
its clock low, the reset state in which the bottom plates switch, and the samplers
are off. The array gain a of a side is the sum of its switched weights over VREFP
times 128/127, because the dummy unit sits on AVSS and counts as one mean unit.

``linearity`` still runs on ``sar_cdac`` with the extracted ``sar_comparator`` on its
top plates, each bottom-plate pin driven in turn at 1 MHz with the others at AC
ground. On the whole slice a mismatch sample took about three times as long, about
half of it in ngspice's expansion of the slice's 1728 devices, and the
``msb_unit_removed`` fault, which signoff runs two samples at a time, then overran
signoff's 60-minute time-out. In that run, a clean-clone ``.ci/run`` on 8 cores of the
commit that moved ``linearity`` onto the slice, every other row held: DNL at
most 0.064, 0.061 and 0.067 LSB and INL at most 0.049, 0.047 and 0.053 LSB at tt,
slow_hot and fast_cold, and the fault read a DNL of 0.96 to 1.00 LSB in the samples
that it finished. The move stays open in ``signoff/pending`` (``raptil:sar_slice``).

For ``sar_loop`` the same deck adds a run with every plate on AVSS and a run in which
the samplers track. The extra current that AVDD and DVDD together deliver in a net's
run over the first is the net's charge from VREFP, C_k (1 - w_k) plus its bottom
plate's own parasitic, and in the tracking run each input's current gives its top
plate's total capacitance, with the tracking switch's channel. DVDD is counted
because a switch gate's coupling to VREFP returns through DVDD while its group sits
on AVSS and through AVSS while it sits on VREFP. In ``signoff run
signoff/sky130_slice.toml`` on this commit the tt run read 603 fF for P60A from both
supplies and 2074 fF for each top plate, and the first tt sample of the weight bench
on ``sar_cdac`` alone, its plate driven directly, read 602 fF and 2027 fF. The
tracking switch and the slice's own wiring make up the difference in the top plates.
Direct ngspice runs of the built ``sar_loop`` deck on an earlier extraction of the
slice split P60A's charge into 486 fF from AVDD, at 10 kHz as at 1 MHz, and 116 fF
from DVDD.

``weights_match`` measures the weights at tt twice in one run, on ``sar_cdac`` alone
with each bottom-plate pin driven and on the slice as above, and the row
``slice_weights`` holds every net within 1 %. The run named above read 0.95 % at P2,
with an array gain of 0.943 on the block and 0.934 on the slice: the slice's own
wiring adds about 1 % to each top plate's parasitic.

``linearity`` builds every step from the nets that switch for its decision, so a
split step can weigh differently up and down, finds the transitions of the
behavioural loop without noise, and takes the DNL against the mean code width and
the INL against the endpoint line, in LSB of the span. Each sample also draws one
more group mismatch at the reference library's older MIM coefficient, 2.8 % /
sqrt(area), and prints the DNL of that draw as a stretch row.

``sar_loop`` converts a 4096-point coherent tone (fin = 1901/4096 fs, -0.5 dBFS of
the span) through the same loop with 1 mV rms of comparator noise, the kT/C noise
of the extracted top-plate capacitance at the corner's temperature, and a VREFP node
that each switching event discharges by its extracted charge and that follows the
extracted buffer's measured response to the array's draw (section 5.4). It also
prints the common-mode swing reduction from the extracted weights.

``sampler`` runs the extracted block with its own switches holding the bottom plates
at their reset levels and the comparator's budget on each top plate. It tracks five
DC levels that step across the full range, so that consecutive samples lie up to
0.93 V apart on a side, and then 64 samples of a full-scale tone at 29/64 of the
sample rate. It prints the SNDR of the held differential samples, the tracking time
constant, and the largest gate-source, gate-drain and drain-source voltage of every
device of both samplers. Its controls are ideal 20 ps edges into the block.

``sampler_tracking`` runs the extracted ``sar_cdac`` behind the extracted
``sar_drivers``, wired as ``sar_slice`` wires them, with kit ``buf_2`` cells driving
``TRACK`` and ``BOOST`` into the strip in the slice's frame (10 ns of tracking, the last
6.7 ns boosted, then 30 ns of conversion) and the extracted comparator in reset on
the top plates. The bottom plates stay in their reset state and VREFP at 1.0 V. The
inputs come through 50 ohm a side at a common mode of 0.9 V, and the differential
input steps by -0.9, +0.9, -0.9, +0.3 and 0 V from frame to frame, moving during the
conversion of the frame before. The row ``sampler_tracking`` holds the top-plate
difference less the input at the logic's sampling edge within 3.5 mV in every frame,
below half an LSB at the smallest array gain, at each corner's process and supply and
at -40, 27 and 125 C. The same runs give the gate figures of section 2.1.

.. include:: generated/sky130_cdac.rst

In the table DNL, INL and the array gain come from ``sar_cdac`` with the comparator on
its top plates, and the SNDR from ``sar_loop`` on the slice.

The array gain is lowest at fast_cold, where the MIM units are smallest against the
comparator's input, and falls there below the 0.94 that the plan budgets, 0.932 on
``sar_cdac`` with the comparator and 0.920 on the slice in the run above. The slice's
own wiring between the array and the comparator takes about 1 % of a at every corner.
The span and the LSB follow a, so this costs input range rather than linearity. The
held-sample SNDR of the samplers is not part of ``sar_loop``, whose loop samples
ideally, and it stays well above the converter's figure at every corner. A tone's
held samples do not show an error that follows the previous sample, so this SNDR
stays high while a sampler leaves each step short by a part of the step before it.
``sampler_tracking`` measures that error.

The ``msb_unit_removed`` fault moves one unit of the P side's 60a half to AVSS in
the map and in the schematic alike, so LVS still passes, and the ``dnl`` row must
fail. With nominal weights the behavioural loop reads -1.00 LSB at code 128 for it.

3.2 Sampler stress
------------------

The row ``sampler_stress`` of ``signoff/sky130_slice.toml`` holds the largest
gate-source, gate-drain and drain-source voltage of every sampler device at or below
the corner's AVDD, and it is not met. Its figures, from ``signoff run
signoff/sky130_slice.toml`` on this commit, are in the sampler table of section 3.1.
The large overstress of a boost over the previous sample (about 2.7 V at fast_cold in
the design review) is gone: the boosted gate stays within AVDD of the switch's
channel, and the remainder is 0.10 to 0.23 V of edge excursions inside the cell.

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
   * - 45
     - the tracking repair: no plate from the gate to the input or from the inverter's input to the bottom plate, kick plate 5 um, damping plate halved, node_drive 1.0/0.15 um, stronger BB, PASS and PASS_B edges
     - -0.124, -0.231, -0.100
     - gate_pass at the first boost of the run, pass_n

Attempt 45 is the current cell. Attempt 40 held the edges to 65 to 75 mV with a
damping plate of 10 um x 14.4 um on the bottom plate, slowed PASS and PASS_B, a plate
from the gate to the input and a weak pull-down on the inverter's input, and it left
the samplers up to 40.5 mV short of a full-scale step at slow_hot. Attempt 45 removed
those brakes, so the inverter's input trails the bottom plate as the boost starts,
which puts ``gate_pass`` 0.124 V over AVDD at tt and 0.231 V at slow_hot, and PASS
overshoots AVDD by 0.102 V at fast_cold as BOOST falls. In the waveforms of the
bench's bare-cell deck the ``gate_pass`` figures come from the first boost of the
run, which starts from an operating point with ``TRACK`` high and the capacitor's top
plate near AVDD, so its lift is larger than in any later frame. A CMOS inverter whose
input moves always overshoots its rail a little (25 mV for a 100 ps input ramp into
20 fF at tt), so the row needs control stages built so that no device sits across the
full supply while its neighbour switches. The row stays in ``signoff/pending`` with
its figures.
Its entry in ``signoff/sky130_slice.toml`` carries attempts 38, 39 and 41 as its
``out_of_reach`` records, kept in ``signoff/out_of_reach``, because each of them cut a
coupling or narrowed a device and only moved the worst device to another overshoot.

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
   * - Comparator offset search
     - ``tests/test_comparator_benches.py``, ``tests/test_comparator_analysis.py``
     - a clocked stand-in with +1.3 mV and -2.1 mV of offset, found within the 2.9 uV resolution; a 20 mV offset outside the searched range fails
   * - Decision time and input capacitance
     - ``tests/test_comparator_benches.py``
     - the stand-in's 1 kohm into 50 fF (35 ps to half swing) and its 60 fF inputs
   * - Probit noise fit
     - ``tests/test_comparator_analysis.py``
     - decisions drawn from 0.5 mV with the mean at +0.2 mV and at -0.3 mV; perfectly separated levels fail
   * - trnoise sizing
     - ``tests/test_comparator_analysis.py``
     - a 10 kohm resistor's .noise against sqrt(4kT/R) (0.0 %), and its trnoise source across 1 pF against kT/C (-2.0 %); an nfet at 25 uA against 4kT (2/3) gm is a listed miss (section 4.4); an nfet with its gate at 0 V stops the sizing
   * - Noise pipeline
     - ``comparator_noise_calibration`` at tt
     - a held Gaussian input of 0.6 mV with the device sources off

4. Comparator
=============

4.1 Design
----------

``sar_comparator`` is a StrongARM latch with an NMOS input pair. While ``CLK`` is
low, four PMOS switches hold both internal node pairs at AVDD: the input pair's
drains (``dn``, ``dp``) and the latch outputs (``sn``, ``sp``). When ``CLK`` rises
the tail discharges ``dn`` and ``dp`` at rates set by the inputs, the NMOS latch
pair passes the difference to ``sn`` and ``sp``, and the cross-coupled PMOS pair
completes the regeneration. Two inverters drive a NOR SR latch, which holds the
decision through the reset half-cycle: ``OUTP`` is high after a decision with
``INP`` above ``INN``. The cell is surrounded by a P+ ring on AVSS inside an N-well
ring on AVDD and measures 22.6 um x 58.3 um.

Every device sits in a primitive cell placed by instance. The input pair is the
matched-pair primitive, common-centroid with end dummies. Its upper row is the
lower row turned over with the devices swapped, so that each drain track has the
same neighbours and the source track lies between the drains. The N half of the
block is the mirror image of the P half, so ``dn`` and ``dp``, ``sn`` and ``sp``
and the two inputs carry equal wiring (11.7 fF on each input). The cell is
extracted with capacitance only: the pair bench of the primitives measured 0.4 uV of
systematic offset from the pair's wire resistance, and the comparator's offset comes
from capacitance imbalance, which "c" extraction shows.

The input pair is sized from the Pelgrom coefficient that the pair bench measured
(``pair_mismatch_n``, 1.881 mV at 10 um2 a device in Release 1's
``signoff run signoff/sky130_primitives.toml``, 1.686 mV with the mirrored rows),
which gives 1.21 mV (1.09 mV) at the 24 um2 chosen here. Shifting one gate at a time by 5 mV on the schematic showed that
only the input pair (sensitivity 1.0) and the NMOS latch pair (0.15) move the
threshold. At 2 um2 a device the latch pair adds about 0.6 mV, for about 1.35 mV
in all against the design target of 1.5 mV. The tail and the precharge switches
are sized for the decision time and for a complete reset of ``dn`` and ``dp``.

Note that a schematic device with ``m`` fingers takes one draw of the kit's
mismatch for all of them, so its sigma is that of one finger. The extracted
netlist holds a device a finger. The sizing runs below therefore drew every finger
as its own instance, and mismatch runs on the schematic (``--schematic``) read
about four times the extracted sigma.

4.2 Ports
---------

The ports of ``sar_comparator`` are listed below.

.. list-table:: sar_comparator ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``INP``, ``INN``
     - input
     - differential input, the top plates ``TOPP`` and ``TOPN`` of ``sar_cdac``, metal 4 at the bottom edge
   * - ``CLK``
     - input
     - evaluate while high, reset while low
   * - ``OUTP``, ``OUTN``
     - output
     - SR latch outputs, ``OUTP`` high for ``INP`` above ``INN``; both low for a moment while a near-metastable decision resolves
   * - ``AVDD``, ``AVSS``
     - supply
     - analog supply and ground, also the two guard rings

4.3 Sizes
---------

The device sizes of ``sizes/sky130/comparator.toml`` are listed below, with w and
l of one finger in um.

.. list-table:: sar_comparator devices
   :header-rows: 1

   * - Device
     - Type
     - w
     - l
     - Fingers
   * - ``input pair`` (INP, INN)
     - nfet
     - 6.0
     - 0.5
     - 8 each
   * - ``tail``
     - nfet
     - 8.0
     - 0.15
     - 4
   * - ``latch_n`` (sn to dn, sp to dp)
     - nfet
     - 2.0
     - 0.25
     - 4 each
   * - ``latch_p``
     - pfet
     - 1.0
     - 0.15
     - 4 each
   * - ``precharge`` (sn, sp, dn, dp)
     - pfet
     - 2.0
     - 0.15
     - 1 each
   * - ``inverter`` (sn to rp, sp to rn)
     - pfet, nfet
     - 2.0, 1.0
     - 0.15
     - 1
   * - ``nor`` (SR latch)
     - pfet, nfet
     - 2.0, 1.0
     - 0.15
     - 1

4.4 Measurements
----------------

``comparator_offset`` finds the threshold of each mismatch sample in one transient
at the 300 MHz bit clock. The run stops in every reset half-cycle, reads the
decision that the SR latch holds and moves the input to the next point of a
14-step bisection over +/-12 mV (2.9 uV resolution). It searches at VCM and at
VCM - 130 mV, after two decisions that settle each change of common mode, and then
times the SR latch's output from the clock edge for a quarter-LSB input (1.835 mV)
either side of the low-CM threshold. An AC run before the transient gives each
input's capacitance in the reset state, in which the bottom plates switch.

``comparator_noise`` sizes its sources as described in the design review (DR8).
A noiseless transient finds the threshold and the bias of every device that
integrates (input pair, NMOS latch pair, tail) halfway between the clock edge and
the outputs' common mode reaching AVDD/2. A one-finger copy of each device at that
bias gives the drain-current density from ``.noise`` at 500 MHz, and a ``trnoise``
source of that density, sampled every 50 ps, goes across every finger of the
device in a copy of the extracted netlist. The PMOS latch, the precharge switches
and the SR latch carry no integration current and get no source. The bench prints
each density with its current and stops on a device under 0.1 uA a finger. Four
levels of 250 decisions at +/-0.3 mV and +/-0.9 mV about the threshold give the
noise sigma by a probit fit. ``comparator_noise_calibration`` runs the same
pipeline at tt with the device sources off and a Gaussian source of 0.6 mV on
``INP`` that draws a new value in every reset half-cycle (ngspice ``trrandom``, which
holds each value and repeats with the seed).

ngspice's ``trnoise`` cannot be seeded: it draws from the process id, so
``comparator_noise`` reads a little differently from run to run. The kit's nfet
reads about 3.4 times the drain noise power of 4kT (2/3) gm at 25 uA, an
effective gamma near 2.3 from L = 0.5 um to 8 um, so the 4kT gamma gm case with
gamma = 2/3 is kept as a listed miss and the sources are sized from ``.noise``, as
intended.

.. include:: generated/sky130_comparator.rst

.. image:: generated/sky130_comparator_offset.png

.. image:: generated/sky130_comparator_probit.png

The decision time leaves the rest of the 1.2 ns evaluate budget to the bridge
(20 ps) at tt, slow_hot and fast_cold. With ss transistors at -40 C and 1.62 V,
the slowest decision of the kit's corners, the row ``decision_time_cold`` holds it
within half the bit period (1.666 ns), where the logic reads it at the falling edge,
with ``INP`` and ``INN`` held by ideal sources. The 40 samples of ``signoff sim
signoff/sky130_slice.toml comparator_offset --corner slow_hot --at temp=-40``
decided in 1.51 to 1.56 ns. In a conversion the inputs are the top plates, which
float while the comparator evaluates, and its kickback lowers their common mode.
There a quarter-LSB decision at ss, -40 C and 1.62 V comes after the falling edge,
so when the last residue is a small fraction of an LSB the logic reads the previous
decision. The time runs from the edge at the comparator's ``CLK`` pin, so a clock
buffer in front of ``CLK`` that the logic's clock does not pass through takes its
delay out of that half period.
The linearity bench hangs the extracted comparator, in reset, on the top plates of
``sar_cdac`` in place of the 60 fF of Release 2 part 1. The sampler bench keeps the
60 fF.

4.5 Attempts
------------

The sizing runs on the schematic, with every finger drawn as its own instance, are
listed below (40 samples; decision time for a quarter LSB at VCM - 130 mV).

.. list-table:: Comparator sizing runs
   :header-rows: 1

   * - Run
     - Input pair a device
     - Latch and tail
     - Sigma tt (mV)
     - Sigma slow_hot (mV)
     - Decision slow_hot (ns)
   * - 1
     - 16 um2
     - NMOS latch 1 um2 at L 0.5
     - 2.00
     - not run
     - not run
   * - 2
     - 20 um2
     - NMOS latch 2 um2 at L 0.5
     - 1.58
     - 1.70
     - 1.26
   * - 3
     - 20 um2
     - NMOS latch at L 0.25, PMOS latch at L 0.15, tail 16 um
     - 1.66
     - 1.91
     - 0.59
   * - 4
     - 20 um2
     - as 3, tail 8 um
     - 1.53
     - 1.55
     - 0.66
   * - 5
     - 24 um2
     - as 4
     - 1.37
     - 1.41
     - 0.67

The layout attempts on the extracted cell are listed below
(``signoff sim signoff/sky130_slice.toml comparator_offset --samples 0``).

.. list-table:: Comparator layout attempts, nominal sample
   :header-rows: 1

   * - Attempt
     - Change
     - Offset tt, VCM / low CM (mV)
     - Decision tt / slow_hot (ns)
     - INP / INN wiring (fF)
   * - 1
     - first drawing, input pair 3 um x 16 fingers
     - +3.0 / +2.8
     - 1.115 / not timed
     - 18.7 / 21.4
   * - 2
     - pair rows mirrored, input pair 6 um x 8 fingers
     - -0.05 / -0.19
     - 1.037 / 1.44
     - 11.7 / 11.7
   * - 3
     - pair track order D1, S, D2
     - search followed the last decision
     - 1.048 / 1.31
     - 11.7 / 11.7
   * - 4
     - latch pair in one row D1, S1, S2, D2
     - +1.45 / +0.84
     - 1.065 / 1.29
     - 11.7 / 11.7
   * - 5
     - tail 24 um (6 um fingers), precharge 2 um
     - -0.03 / +0.10
     - 0.901 / 1.048
     - 11.7 / 11.7
   * - 6
     - tail 32 um (8 um fingers), precharge 2 um, the drawing signed off
     - -0.07 / +0.09
     - 0.877 / 1.021
     - 11.7 / 11.7

The first drawing had 5 fF more coupling from ``dn`` than from ``dp`` to the tail,
which turned into 3 mV of systematic offset. With 1 um precharge switches the
extracted search at slow_hot followed the comparator's previous decision by
several mV, because ``dn`` and ``dp`` were left short of AVDD by the reset. Some
imbalance remains in the latch pair (``dp``-``sn`` 1.26 fF against ``dn``-``sp``
0.67 fF) and in the SR latch's crossover, which the nominal offset of under
0.3 mV shows to be small.

5. Reference buffer
===================

5.1 Design
----------

``ref_buffer`` drives VREFP from ``VREF_IN`` as a unity-gain follower. It is a
two-stage Miller op-amp whose follower is closed outside the cell: the inverting
input is the pin ``VFB``, which ``sar_slice`` joins to ``VREFP``, so that a bench can
break the loop between the two pins after extraction. The first stage is an NMOS
pair with NMOS cascodes and a PMOS mirror load. ``VFB`` drives the device on the
mirror's diode side and ``VREF_IN`` the device on the output side, so the first
stage does not invert from ``VREF_IN`` to its output ``x`` and the PMOS common-source
output stage closes the loop with one inversion. The Miller capacitor runs from
VREFP to ``a2``, the source of the output-side cascode (indirect compensation).
Above the dominant pole its current reaches ``x`` through the cascode, while
``x`` follows AVDD through the PMOS mirror, so supply ripple does not appear across
the output device's gate and source.

The 10 uA at ``IBIAS`` enters the input of a cascode-mirror primitive. The
voltage of that input, two gate-source voltages above AVSS, biases the input
cascodes, the mirror's gate biases the 60 uA tail, and the mirror's 20 output
units sink the output stage's 200 uA from VREFP. The cell draws about 270 uA from
AVDD. The pfet's gate-source voltage rises by 0.4 to 0.5 V from L = 0.15 um to 0.5 um
in this kit at a given current, so the PMOS load and the output device stay at L = 0.25 um,
where the first stage keeps every device saturated at slow_hot (1.62 V, 125 C). At 1.62 V
and 27 C or colder, with tt or ss transistors, the output-side cascode between ``a2``
and ``x`` leaves saturation, and the rejection from AVDD to VREFP at 1 MHz misses the
specification's 40 dB. Load and output device share one
current density, which holds ``x`` at the diode's voltage and VREFP within 0.6 mV of
``VREF_IN``.

VREFP carries about 124 pF of decoupling in the cell, one ``decap`` primitive cell of
24 tiles, each a 26 um MIM plate over eight nfet gate capacitors of 12 um by 5 um.
It measured 123.6 pF at tt in an ngspice AC run at 1 MHz on the netlist that
``signoff extract signoff/sky130_slice.toml ref_buffer`` writes, with VREFP at 1.0 V DC
and every other pin at 0 V.
The MIM's bottom plate and the nfet gates are VREFP, and the capm top plates, the
diffusion and the body are AVSS, so a metal-4 sheet on AVSS covers the array.
Every amplifier device sits in a primitive cell placed by instance, inside a P+
ring on AVSS. The Miller capacitor is a ``mim_tile`` of four 23 um units beside the
amplifier, and the decoupling lies below both. The cell measures 119.3 um x 253.8 um.

5.2 Ports
---------

The ports of ``ref_buffer`` are listed below.

.. list-table:: ref_buffer ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``VREF_IN``
     - input
     - reference to follow, 1.0 V, metal 4 at the left edge
   * - ``VFB``
     - input
     - inverting input, joined to ``VREFP`` outside the cell, metal 4 at the left edge
   * - ``VREFP``
     - output
     - buffered reference and its decoupling, metal 3 at the right edge
   * - ``IBIAS``
     - input
     - 10 uA into the cell, metal 4 at the left edge; sits near 1.3 to 1.4 V
   * - ``AVDD``, ``AVSS``
     - supply
     - analog supply and ground, metal 4; ``AVSS`` also the rings and the decoupling's sheet

5.3 Sizes
---------

The device sizes of ``sizes/sky130/ref_buffer.toml`` are listed below, with w and
l of one finger in um.

.. list-table:: ref_buffer devices
   :header-rows: 1

   * - Device
     - Primitive
     - w
     - l
     - Fingers
   * - input pair (``VFB``, ``VREF_IN``)
     - matched pair, nfet
     - 2.0
     - 0.5
     - 16 each
   * - cascodes (``a1``, ``a2``)
     - latch pair, nfet
     - 12.0
     - 0.25
     - 4 each
   * - mirror load (``xd``, ``x``)
     - matched pair, pfet
     - 2.0
     - 0.25
     - 8 each
   * - output device
     - clocked switch, pfet
     - 5.0
     - 0.25
     - 22
   * - tail
     - clocked switch, nfet
     - 8.0
     - 1.0
     - 12
   * - bias mirror and output sink
     - cascode mirror, 1:20
     - 8.0 (mirror), 8.0 (cascode)
     - 1.0, 0.5
     - 2 a unit
   * - Miller capacitor
     - MIM tile, 2 x 2 units of 23 um
     - 
     - 
     - 4.3 pF
   * - decoupling
     - decap, 6 x 4 tiles of 26 um
     - 12.0
     - 5.0
     - 192 gates

5.4 Measurements
----------------

``buffer_loop`` runs two copies of the follower in one deck, each with its own
10 uA and the extracted ``sar_cdac`` on VREFP, every bottom-plate switch in its
reset state. The first copy carries Tian's probe: a voltage source from VREFP to
``VFB`` and a current source into ``VFB``, stepped in two AC runs from 1 kHz to
300 MHz. The loop gain follows from the four responses, and the bench prints the
least phase margin over every unity crossing, the least gain margin where the
phase passes -180 deg, and fu. The second copy is broken by 1 kH from VREFP to
``VFB`` and driven through 1 F, and its margin is compared with the probe's at tt.
``buffer_psrr`` closes the probe copy, puts 1 V of AC on AVDD and reads VREFP at
1 MHz. It also prints the plain-Miller hand figure 20 log(fu / 1 MHz), the
rejection that a plain Miller capacitor would leave.

The load step runs in ``sar_loop``'s deck: 1.3 pC, the charge of the 81 units that
return to VREFP at the start of tracking, drawn in 0.5 ns from the closed follower.
Its response, sampled every half bit period, is the VREFP node of the behavioural
loop, which then converts the 4096-point tone. The array's own few pF on VREFP are
left out of that copy.

.. include:: generated/sky130_ref_buffer.rst

.. image:: generated/sky130_buffer_loop.png

.. image:: generated/sky130_buffer_psrr.png

.. image:: generated/sky130_buffer_step.png

The step rings: VREFP overshoots by about half its droop before it settles to 0.1
LSB within 35 to 40 ns. The ringing is the closed loop's output impedance on the
decoupling, not a small margin (65 to 76 deg): with a 6 pF Miller capacitor and 89
deg the exploration runs below rang as much (run 4a). The behavioural loop
takes the response as measured, ringing included, so the SNDR of ``sar_loop``
carries its effect.

With the Miller capacitor halved to 2.1 pF in layout and schematic (the fault
``compensation_halved``) the extracted cell's margin falls to 36.1 deg at tt, 40.7 deg
at slow_hot and 32.9 deg at fast_cold, and ``buffer_phase_margin`` fails.

5.5 Attempts
------------

The design runs are listed below. The exploration runs used ideal sources and
capacitors around transistor-level stages; the last three are the extracted cell
in ``signoff sim signoff/sky130_slice.toml buffer_loop``.

.. list-table:: Reference buffer design runs
   :header-rows: 1

   * - Run
     - Change
     - Phase margin, tt / slow_hot / fast_cold (deg)
     - PSRR at 1 MHz, worst corner (dB)
   * - 1
     - PMOS load and output device at L = 1 um and 0.35 um
     - the cascodes left saturation at 1.62 V
     - 
   * - 2
     - load and output device at L = 0.15 um, bias from a PMOS bank
     - 68 / 62 / 75
     - 33 (fast_cold)
   * - 3
     - output device at L = 0.25 um, load at 0.15 um
     - 57 / 48 / 69
     - 48
   * - 4
     - load and output at 0.25 um with one current density, bias from the cascode mirror's gate and output, Cc 4 pF
     - 70 / 71 / 72
     - 55
   * - 4a
     - run 4 with 8 um mirror units, 32 um mirror cascodes and Cc 6 pF: the load step at tt still overshoots by 33 % of its droop, against 35 % with 4 pF
     - 89 / 89 / 91
     - 51
   * - 5
     - extracted, Cc 4 pF (22 um units)
     - 65.1 / 71.6 / 59.3
     - 52.6
   * - 6
     - extracted, Cc 4.3 pF (23 um units)
     - 70.5 / 76.5 / 65.1
     - 52.6
   * - 7
     - extracted, decoupling at 192 gates of 12 um by 5 um instead of 560 of 6 um by 3.6 um
     - 70.4 / 76.1 / 65.1
     - 52.6

Run 7 moved no margin by more than 0.4 deg, and it cut every run that holds the buffer
by more than a minute, which ngspice had spent setting up the models of 560 gate
devices.

6. Driver strip
===============

6.1 Design
----------

``sar_drivers`` turns the 20 group selects of the state machine into the 40
switch-gate levels of the array, and passes TRACK and BOOST to the samplers. A
select at DVDD puts its group's bottom plate on VREFP, so each gate is driven by
one inverter from the select: GP low turns the PMOS leg on and GN low turns the
NMOS leg off. TRACK and BOOST keep their sense through two inverters each. The
strip runs on DVDD and DVSS inside its own P+ ring on DVSS, and every inverter is
a ``logic_gate`` primitive cell placed by instance, with its own rings.

The two gates of a group switch break-before-make by their sizes alone. The GP
inverter has the strong pull-up and the GN inverter the strong pull-down, so the
leg that turns off moves first on both edges, and the weak pull-up of the GN
inverter holds the NMOS leg off until the PMOS leg has opened. The bench counts a
leg as conducting once its gate is 0.3 V past the level that holds it off (GP
below VREFP less 0.3 V, GN above 0.3 V), which is below the threshold of the
kit's 1.8 V devices at every corner, and it finds no time in which both legs of
any group conduct.

Each group's column holds its GN inverter below its GP inverter, with the select
rising on metal 4 from the strip's bottom edge to both inputs. The outputs rise
on metal 4 to a channel above the rows, where each gate net has its own metal-3
track, and leave on metal 4 at the x of the array's gate pin, so that the strip
meets the array's bottom edge pin for pin. The strip measures 154.8 um x 61.8 um.

6.2 Ports
---------

The ports of ``sar_drivers`` are listed below.

.. list-table:: sar_drivers ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``P60A_REF`` ... ``P1_REF``, ``N60A_REF`` ... ``N1_REF``
     - input
     - group selects from the state machine, high for VREFP, metal 4 at the bottom edge
   * - ``P60A_GP`` ... ``N1_GN``
     - output
     - the 40 switch gates, metal 4 at the top edge under the array's gate pins
   * - ``TRACK``, ``BOOST``
     - input
     - sampler controls from the state machine, metal 4 at the bottom edge
   * - ``TRACK_G``, ``BOOST_G``
     - output
     - sampler controls to the array, metal 4 at the top edge left of the gates
   * - ``DVDD``, ``DVSS``
     - supply
     - logic supply and ground, metal 3 at the bottom edge; ``DVSS`` is also the strip's ring

6.3 Sizes
---------

The inverter sizes of ``sizes/sky130/drivers.toml`` are listed below, with the
total pull-up and pull-down widths in um at L = 0.15 um.

.. list-table:: sar_drivers inverters
   :header-rows: 1

   * - Role
     - Drives
     - Pull-up
     - Pull-down
   * - ``gp_large``
     - GP of 60A, 60B, 32A, 32B and 16
     - 30 (6 fingers)
     - 6 (2 fingers)
   * - ``gp_medium``
     - GP of 8 and 5
     - 12 (3 fingers)
     - 1.5
   * - ``gp_small``
     - GP of 3, 2 and 1
     - 6 (2 fingers)
     - 0.6
   * - ``gn_60``
     - GN of 60A and 60B
     - 1.5
     - 3
   * - ``gn_32``
     - GN of 32A, 32B and 16
     - 1.15
     - 3
   * - ``gn_small``
     - GN of 8, 5, 3, 2 and 1
     - 0.7
     - 2
   * - ``control_first``, ``control_second``
     - TRACK and BOOST, first and second stage
     - 3, 9 (3 fingers)
     - 1.5, 4.5 (3 fingers)

6.4 Measurements
----------------

``driver_timing`` runs the extracted strip into the extracted ``sar_cdac``, with
VREFP at 1.0 V and the top plates held near VCM through 1 Gohm. Every select and
both controls rise at 0.3 ns and fall at 1.8 ns with the bridges' 20 ps edges, so
each gate sees its switch's whole load, Miller charge included. A gate's delay
runs from its select's crossing of half the supply to its own. The figures below
come from ``signoff sim signoff/sky130_slice.toml driver_timing``.

.. list-table:: driver_timing
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - fast_cold
     - Limit
   * - slowest of the 40 gates (ps)
     - 106.0
     - 129.0
     - 93.2
     - at most 150
   * - overlap of the two legs (ps)
     - 0
     - 0
     - 0
     - 0
   * - slower of TRACK and BOOST (ps)
     - 108.9
     - 146.4
     - 84.6
     - none

The slowest gate at slow_hot is the GN of group N32A, whose weak pull-up turns
the NMOS leg on last. With 129 ps for the gates, 20 ps for the bridges and the
switch's own 0.75 ns, the reset-and-settle half-cycle of 1.4 ns keeps about
0.5 ns in hand.

7. Slice
========

7.1 Floorplan
-------------

``sar_slice`` places its four blocks by instance in the array's frame. The
comparator sits in the array's cavity between the top-plate trunks, with its
inputs facing the array, so that each top plate reaches its input on metal 3
along the track on which the trunk already feeds its sampler. The driver strip
lies 3 um below the switch rows, every gate output meeting its gate pin on metal
4, and the reference buffer with its decoupling stands to the left, with a
routing column between it and the strip. The figure below is the built GDS as
``make floorplan`` renders it.

.. figure:: generated/sky130_slice_floorplan.png
   :width: 100 %

   sar_slice: buffer and decoupling at the left, the array with the comparator
   in its cavity at the right, the driver strip below the array

VREFP leaves the buffer's pad down the column on metal 3 and enters the array at
its bottom-left pin. ``VFB`` runs from the buffer's left edge along the bottom
channel and up the column to VREFP where it turns towards the array, so the loop
senses VREFP about 23 um from the array's pin. AVDD crosses the top on a metal-5 bus
from the buffer's pad to the array and the comparator. TRACK and BOOST rise from
the strip on metal 4 left of the array and cross above it to the samplers.
The comparator's AVSS lands on the inner shield of the P trunk, which is AVSS.

AVSS and DVSS are separate nets inside the slice. The array's and the buffer's
AVSS run down the column and along the bottom channel on metal 4, DVSS leaves the
strip's ring on metal 4, and the two meet only in the ground pin at the slice's
bottom edge. The slice measures 286.1 um x 257.8 um (73 764 um2), and
``signoff run signoff/sky130_slice.toml`` holds it clean in drc, lvs (276 devices,
flattened against ``xschem/sky130/sar_slice.sch``) and pex.

7.2 Pins
--------

The pins of ``sar_slice`` are listed below. Every pin is a label on metal at the
slice's edge.

.. list-table:: sar_slice pins
   :header-rows: 1

   * - Pin
     - Edge
     - Function
   * - ``VINP``, ``VINN``
     - top, metal 3
     - differential input to the samplers, common mode 0.9 V
   * - ``CLK``, ``OUTP``, ``OUTN``
     - top, metal 3
     - comparator clock and decision outputs
   * - ``VREF_IN``, ``IBIAS``
     - left, metal 4
     - reference to buffer, 1.0 V, and the buffer's 10 uA bias
   * - ``P60A_REF`` ... ``N1_REF``, ``TRACK``, ``BOOST``
     - bottom, metal 4
     - the 20 group selects and the sampler controls from the state machine
   * - ``AVDD``
     - top, metal 4
     - analog supply, on the buffer's pad and the metal-5 bus
   * - ``DVDD``
     - bottom, metal 3
     - supply of the driver strip
   * - ``AVSS``
     - bottom, metal 4
     - the slice's ground pin, where DVSS meets AVSS

``TOPP``, ``TOPN``, ``VREFP`` and the 40 switch-gate nets are named by text in the
slice's top cell, so that a bench can read them on the extracted slice, also
under a layout fault.

7.3 Rings and keep-out
----------------------

``make check-layout`` reads the slice's GDS, finds each ring that the plan asks
for and the least distance from the comparator's outer ring to any shape of the
driver strip. It printed the lines below for the built slice.

.. list-table:: make check-layout
   :header-rows: 1

   * - Ring or distance
     - Found
   * - comparator P+ ring on AVSS
     - closed, 55.345 to 75.995 um by 43.470 to 99.815 um
   * - comparator N-well ring on AVDD
     - closed, 54.650 to 76.690 um by 42.775 to 100.510 um
   * - driver strip P+ ring on DVSS
     - closed, -17.025 to 136.085 um by -114.435 to -83.855 um
   * - comparator's outer ring to the strip
     - 96.135 um, at least 10 um

The distance equals the comparator's floor (42.5 um) less the strip's top edge
(-53.635 um) in the slice generator's placement, which ``tests/test_slice.py``
checks. The fault ``guard_ring_deleted`` takes the P+ ring's taps out of the
comparator as the slice places it, and the check must then print
``comparator_p_ring: missing`` and fail.

8. Runs
=======

The figures of sections 1 to 3 and 5 come from ``signoff run signoff/sky130_slice.toml``
on the commit that carries them, and ``make datasheet`` rewrites their generated
tables and the buffer's plots from that run, except the design runs of section 5.5. The comparator's table and plots in section 4 come from
``signoff sim signoff/sky130_slice.toml`` of its three benches, which
``make comparator-figures`` runs before it rewrites them. The same run's spec check
measures those rows again, and ``comparator_noise`` differs by up to about 10 % from
run to run, because ngspice draws ``trnoise`` values from the process id.
