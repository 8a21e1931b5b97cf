=====================================
RAPTIL slice design review findings
=====================================

The RAPTIL slice converts with a differential 8-bit capacitor DAC of 128 units a
side, a StrongARM comparator and a two-stage reference buffer, and its unit size,
parasitic budget, compensation, clocking and bench set were shaped by the
findings below. The tables keep the findings of the first review of the plan, of
a second review and of a third round on the Release 2 work, each with its failing
case, severity, the fix (or the reason there is none) and the test or run that
covers it. The status column names the
project part that brings the covering test.

1. First review of the plan
===========================

The eight findings of the first review of the plan are listed in the table below.
Rows DR1 to DR4 are rated high and rows DR5 to DR8 medium.

.. list-table:: Findings of the first review of the plan
   :header-rows: 1
   :widths: 5 14 7 26 24 16 12

   * - ID
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covering test or run
     - Status
   * - DR1
     - Top-plate parasitics shrink the DAC range
     - high
     - Top-plate sampling scales every DAC step by a = Cs/(Cs + Cp) while the input keeps its size. The planned 0.72 pF side with 60 to 130 fF of comparator input and about 1 fF of shield a unit gave a of 0.75 to 0.87, so a -0.5 dBFS tone of 2.0 Vpp (which needs a of at least 0.944) clipped to an SNDR of 23 to 35 dB.
     - The locked file defines full scale as 2 a (VREFP - VREFN). Cp is held to 6.5% of Cs (a at least 0.94), the unit grows to 2.5 um, shields stay on the trunk and at crossings, the weights are taken on ``sar_slice`` with the comparator input present, the tone is -0.5 dBFS of that span, and INL is taken against the endpoint line.
     - ``linearity`` prints a at every corner, ``sar_loop`` uses weights in volts, ``major_carry`` converts codes 1, 223 to 225 and 254 and ramps to codes 0 and 255, and a unit test checks a on a netlist with known Cs and Cp.
     - Since Release 2 part 4, ``sar_loop`` takes its weights from the extracted ``sar_slice``, each net selected through the drivers with AC on ``VREF_IN``. ``linearity`` still runs on ``sar_cdac`` with the comparator on its top plates and prints a (stretch row ``array_gain``) at every corner and sample: on the slice its MSB-unit fault overran signoff's time-out (``raptil:sar_slice`` in ``signoff/pending``). ``weights_match`` holds the slice's weights within 1 % of those of ``sar_cdac`` with the comparator on its top plates (row ``slice_weights``, tt). ``tests/test_cdac_weights.py`` and ``tests/test_slice_benches.py`` read a back from stand-in netlists of the block and of the slice with known Cs and Cp. ``major_carry`` comes with Release 2 part 5. The unit's top-plate parasitic share is measured by ``mim_tile`` in Release 1 part 1.
   * - DR2
     - Plain Miller compensation cannot reach 40 dB PSRR at 1 MHz
     - high
     - Above the dominant pole a plain Miller capacitor holds the output PMOS gate at the quiet VREFP, so AVDD ripple appears across its gate and source and the rejection falls to about fu / f. Nodal models gave 24.6 to 25.6 dB at 1 MHz for fu = 20 MHz, and still only 39.5 dB at 78 MHz.
     - Indirect compensation returns the Miller capacitor to the source of an NMOS cascode in the first stage, so the output gate follows AVDD (51 to 56 dB in the same models). The phase-margin target at tt is 65 to 72 deg, because a loop at 88 deg keeps 73 deg with half its capacitor and would hide the halved-capacitor fault.
     - ``buffer_psrr`` and ``buffer_loop`` at three corners, with the plain-form hand figure 20 log(fu / 1 MHz) printed beside the measured PSRR, and the halved-capacitor fault on the final compensation.
     - Release 2 part 3: ``ref_buffer`` returns its Miller capacitor to the source of the output-side cascode. In ``signoff run signoff/sky130_slice.toml`` ``buffer_psrr`` reads 52.6 to 59.4 dB at 1 MHz, beside a plain-form hand figure of 24.2 to 29.3 dB for the same fu. The margin at tt is 70.4 deg, and the fault ``compensation_halved`` (the capacitor at 2.1 pF in layout and schematic) fails ``buffer_phase_margin``.
   * - DR3
     - MIM mismatch differs by 6x between the kit's model sets
     - high
     - With the reference library's 2.8% / sqrt(area in um2) a 1.5 um unit has a sigma of 1.9%, and the planned array fails the 40-sample DNL row with a probability of 64 to 98%. Sign-off simulates the combined library (0.47% / sqrt(area), ``sw_mm_cmim`` = 4.7e-3), where this case does not arise.
     - The design must not depend on which model set is right, so the unit grows to 2.5 um (0.18% in the combined model, 1.1% in the older one) and holds the DNL row under either. The linearity report gives the worst DNL of 40 draws at the older coefficient as a sensitivity figure.
     - ``linearity`` at three corners with 40 samples each, and the MIM tile's stretch row ``unit_mismatch`` compared with the hand value 0.47% / sqrt(area in um2) of the combined library.
     - ``linearity`` runs 40 samples at each of the three corners on ``sar_cdac`` (Release 2 part 1), and its stretch row ``dnl_older_mim_model`` gives the DNL of one draw a sample at 2.8 % / sqrt(area). The unit mismatch row comes with ``mim_tile`` in Release 1 part 1.
   * - DR4
     - CI time over budget on 2 cores
     - high
     - An ngspice process that loads SKY130's combined library through ``.lib`` costs about 9 s (25 to 34 s under load), so the 380 or so processes of ``sky130_slice`` would take about 95 CPU minutes, or 48 minutes on 2 cores before DRC and extraction. Signoff's header includes the model files directly and runs a MIM unit in about 0.4 s, so the load floor returns only if a bench loads models itself.
     - No bench loads models itself. Each point is one ngspice process with all its work in one deck, and transients are sized by the decision count that the row's resolution needs. CI prints the wall time of every configuration, an overrun becomes the pending row ``raptil:ci_time`` with its measured figures, and sample counts are never cut.
     - The time of each configuration printed by every CI run, and a measurement of ``sky130_slice`` on 2 cores.
     - The CI time of each configuration is printed from Release 1 part 1 on. With Release 2 part 1 (``sar_cdac``, its three benches and the MSB-unit fault), ``taskset -c 0,1 bash .ci/run`` on a clean clone took 2349 s: 432 s in ``signoff run signoff/sky130_primitives.toml`` and 1888 s in ``signoff run signoff/sky130_slice.toml``, of which 1338 s were benches and 549 s the fault's 120 linearity runs. With Release 2 part 2 the same command on a clean clone ran on a slower machine: ``sky130_primitives`` took 1126 s (its switch bench 3 x 350 s) and the 120 linearity runs of ``sky130_slice`` 2166 s, about 36 CPU-s a run against 9 CPU-s before, so the whole run exceeds 60 minutes. With Release 2 part 3 the same command on a clean clone took 7642 s: 720 s in ``sky130_primitives`` and 6842 s in ``sky130_slice`` (3904 s of benches, of which the buffer's took about 410 s, and 2936 s of faults, nearly all the MSB-unit fault's 120 linearity runs). The overrun stands in ``signoff/pending`` as ``raptil:ci_time`` with these figures, and no sample count is cut.
   * - DR5
     - VREFP droop larger than planned and unseen by static benches
     - medium
     - At the start of tracking up to 81 units a side return to VREFP (0.46 pC at 5.6 fF units), and a conversion draws another 0.13 to 0.30 pC. On the planned 30 pF this is a droop of 4 to 15 mV against a 2 mV target, and with larger units a static model gave DNL 0.63 and INL 1.29 LSB, which the static weights of ``linearity`` and ``sar_loop`` cannot show.
     - The decoupling is at least 100 pF and is sized with a VREFP node in the behavioural loop (decoupling, charge per switching event, the buffer's measured recovery) so that the reference adds at most 0.3 LSB of INL.
     - ``major_carry`` at tt with VREFP printed at each comparison and codes ordered to alternate far codes, compared code by code with the behavioural loop.
     - The static part is covered from Release 2 part 3 on. ``ref_buffer`` carries about 124 pF of decoupling, and ``sar_loop``'s VREFP node follows the extracted buffer's measured response to the 1.3 pC that the array draws at the start of tracking, sampled every half bit period and ringing included, with the extracted charge of every switching event (SNDR 48.4 to 48.6 dB). ``tests/test_slice_benches.py`` checks that a one-pole response converts as the one-pole model of the same node. ``major_carry`` comes with ``sar_slice`` and is listed in ``signoff/pending`` with ``raptil:vrefp_model``.
   * - DR6
     - Bridge defaults and the half-cycle budget make decisions late
     - medium
     - The default ``adc_bridge`` and ``dac_bridge`` models have a 1 ns delay and 1 ns edges (1.5 ns to mid-swing), so at a 480 MHz bit clock the state machine read the previous decision. Even with short bridges only 0.14 ns remained at slow_hot.
     - Bridge delays and edges are set to 20 ps explicitly, the bit clock drops to 300 MHz (25 MS/s, 1.67 ns half-cycles), and the plan budgets each half-cycle at slow_hot (1.2 ns to evaluate, 1.4 ns to reset and settle).
     - A slow_hot run that times the latch edge, the read edge and settling to 0.1 LSB against the clock, and ``major_carry`` at slow_hot.
     - Release 2 part 2 covers the evaluate half: ``comparator_offset`` times the clock edge to the SR latch's output for a quarter-LSB input at VCM - 130 mV on every mismatch sample at three corners, and the row ``decision_time`` of ``signoff/sky130_slice.toml`` holds it at 1.2 ns or less (slowest sample 1.04 ns at slow_hot in ``signoff sim signoff/sky130_slice.toml comparator_offset``). The reset half comes with the drivers: the ``switch`` bench of Release 1 measures each bottom-plate switch's settling to 0.1 LSB, at most 0.75 ns, and its reference leg is slowest at fast_cold, so the timing run of the slice times the settling there too (``raptil:half_cycle_timing`` in ``signoff/pending``). Release 2 part 4 adds the drivers' share of the reset half: ``driver_timing`` holds the slowest of the 40 switch gates within 150 ps of its select's edge on the extracted array (row ``driver_delay``, 129 ps at slow_hot in ``signoff sim signoff/sky130_slice.toml driver_timing``), which leaves the switch's 0.75 ns and the bridges' 20 ps inside 1.4 ns.
   * - DR7
     - Wrong expected SNDR for the ideal quantizer
     - medium
     - An ideal 8-bit quantizer reads 49.49 dB at -0.5 dBFS with 4096 points and 1901 cycles, so a check of 49.9 dB within 0.3 dB fails a correct FFT. No case covered clipping, which is how DR1 shows itself.
     - The check expects 49.4 dB within 0.3 dB at -0.5 dBFS, and a +0.5 dBFS case must read below 44 dB.
     - Unit tests of the behavioural loop and FFT with an ideal quantizer at -0.5 dBFS and +0.5 dBFS.
     - Release 2 part 1: ``tests/test_sar_fft.py`` reads 49.49 dB for the ideal quantizer at -0.5 dBFS and 32.5 dB at +0.5 dBFS.
   * - DR8
     - No valid bias for the comparator noise analysis
     - medium
     - With the clock low the StrongARM tail is off (about 1 pA in the input pair), and with the clock high the latch has already decided. Trnoise sources sized from either state come out near zero, so the bench passes any design.
     - Each device is sized at its integration-phase current, read from a noiseless transient at mid-integration, and a device near zero current stops the bench with an error.
     - Trnoise sizing cases for one resistor, a MOSFET at 25 uA (4kT gamma gm within 20%) and a near-zero device that must fail, followed by ``comparator_noise``.
     - Release 2 part 2: ``comparator_noise`` reads each integrating device's bias halfway through integration in a noiseless transient, sizes its sources from ``.noise`` of a one-finger copy and stops on a device under 0.1 uA a finger (``tests/test_comparator_benches.py``). ``tests/test_comparator_analysis.py`` holds the resistor case (``.noise`` within 0.0 % of 4kT/R, the trnoise source within 2 % of kT/C) and the near-zero case. The MOSFET case fails as written: the kit's nfet reads gamma near 2.3, not 2/3, so it is a listed miss in ``raptil:trnoise_sizing``. ``comparator_noise_calibration`` checks the whole pipeline at tt against a held Gaussian input of known sigma.

The code formula and weights (all 256 codes 1 LSB wide), the redundancy row, the
common-mode drift with its 72.4% reduction, the comparator headroom at 1.62 V and
1.08 V, the buffer headroom at those supplies at 125 C, and the spacing-cut,
output-short and guard-ring faults were examined in the same review and found
right. Release 3 applies the same rows and benches to SG13G2.

2. Second review
================

The second review found the two cases below. S1 was first checked with a short
behavioural calculation of the plan's weights and code formula, in which step 1
reaches the second comparison 6 LSB short and settles fully afterwards. Codes 72,
73, 182 and 183 then convert wrong (182 becomes 184), and none of the 13 listed
codes does, so the case holds. The behavioural loop of Release 2 part 1 repeats
that case in ``tests/test_sar_linearity.py``. S2 needs the buffer's
transistor-level loop, which Release 2 part 3 measures: the extracted
``ref_buffer`` crosses unity once at each corner.

.. list-table:: Findings of the second review
   :header-rows: 1
   :widths: 5 14 7 26 24 16 12

   * - ID
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covering test or run
     - Status
   * - S1
     - ``major_carry`` codes miss the real decision thresholds
     - high
     - With step weights 60, 32, 16, 8, 5, 3, 2 and 1 after the sign decision, the second decision switches at codes 67/68 and 187/188, not at 63/64 and 191/192. If step 1 settles 6 LSB short at slow_hot, code 182 (54.5 LSB above mid-scale) shows +0.5 LSB instead of -5.5 LSB at the second comparison, the later steps take back only 35 LSB and 184 comes out, while every listed code still converts correctly and neither ``linearity`` nor ``sar_loop`` models switch settling.
     - The bench derives its test codes from the weights. For each early decision threshold it converts the two adjoining codes and the codes just beyond that step's redundancy on both sides. For the 187/188 threshold, whose step has a redundancy of 4 units, these are 187, 188, 183 and 192.
     - ``major_carry`` with the derived code list at three corners, slow_hot included.
     - Release 2 part 1: ``major_carry_codes`` in ``raptil/analysis/sar_linearity.py`` derives the list from the weights of ``rtl/sar_logic.v``, and ``tests/test_sar_linearity.py`` checks it against the codes above and converts 182 into 184 with a 6 LSB step-1 shortfall. The transistor-level bench comes with ``sar_slice``.
   * - S2
     - Phase margin read at the first unity-gain crossing only
     - high
     - With indirect compensation the loop gain can cross unity again. For gm of 0.3 mS in the input device and the cascode, Cc of 4.8 pF, 0.5 pF at the output gate, an output gm of 16 mS and a 100 pF load, the first crossing near 13 MHz has about 119 deg, a resonance through Cc and the cascode near 50 MHz lifts the loop gain back to about 2.6, and the last crossing near 60 MHz has about 10 deg, which a bench reading the first crossing passes and the broken-loop comparison does not catch because it reads the same crossing.
     - ``buffer_loop`` reports the smallest phase margin over all unity-gain crossings and fails below 10 dB of gain margin. A load-step transient on VREFP confirms the damping.
     - ``buffer_loop`` at three corners with every crossing listed, and the VREFP load-step transient.
     - Release 2 part 3: ``buffer_loop`` prints every crossing, the least phase margin and the least gain margin, which the project row ``buffer_gain_margin`` holds at 10 dB (13.0 to 16.8 dB). ``tests/test_loop_analysis.py`` reads a stand-in shaped after this case with crossings of 118.4, 137.4 and 14.5 deg and reports the last, and ``tests/test_buffer_benches.py`` runs the bench's deck on a stand-in whose loop is known in numpy. The load step runs in ``sar_loop``'s deck.

3. Third round: the Release 2 work
==================================

A third round read the plan and the three Release 2 work orders before they were
started, looking for faults between the parts. Its five findings are listed
below.

.. list-table:: Findings of the third round
   :header-rows: 1
   :widths: 5 14 7 26 24 16 12

   * - ID
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covering test or run
     - Status
   * - R1
     - A 1 LSB ``major_carry`` limit lets a missing code through
     - high
     - With step 1 s LSB short at the second comparison, inputs between 60 - s and 56.5 LSB above mid-scale land on code 184. Code 183 reads one code off for s above 4.5 and meets the 1 LSB limit, while codes 182 and 181 move by two and were not in the list.
     - The list also holds the second code beyond each redundancy (62, 73, 182 and 193 for the second decision), so a shortfall above 5.5 LSB reads two codes off. The settling error of each step at each corner feeds ``linearity``, so a smaller shortfall shows as a DNL of -1.
     - A 6 LSB step-1 shortfall in the behavioural loop that must push the code error over the list beyond 1 LSB, and ``major_carry`` at three corners.
     - The behavioural case is in ``tests/test_sar_linearity.py`` (Release 2 part 1). The per-step settling error needs the timing run of ``raptil:half_cycle_timing``, so ``linearity`` takes no shortfall until then.
   * - R2
     - The MSB-unit fault depended on how the split halves were modelled
     - high
     - With one unit gone from one 30-unit half, step 1 weighs 59 units one way and 60 the other. A loop with one weight a step read a DNL of exactly 0.500 with nominal weights and caught the fault only through mismatch noise in 26 of 40 draws.
     - ``linearity`` measures every switched bottom-plate net on both sides, the loop builds each step from the nets that switch for its decision, and the fault names the P side's VREFP half.
     - One unit missing from that half must read a DNL near -1 LSB at mid-scale, and the fault ``msb_unit_removed`` must fail the ``dnl`` row.
     - Release 2 part 1: ``tests/test_sar_linearity.py`` and ``tests/test_slice_benches.py`` read -1.00 LSB at code 128, and ``msb_unit_removed`` is a fault of ``signoff/sky130_slice.toml``.
   * - R3
     - The bootstrapped sampler is overstressed every sample
     - high
     - At fast_cold a boost of about 0.9 AVDD puts the gate at Vin + 1.8 V. When tracking starts the top plate still holds the previous sample, up to 0.93 V away on a side with a 1901/4096 tone, so the gate-drain voltage reaches about 2.7 V for part of every tracking phase.
     - ``sampler`` prints the largest gate-source, gate-drain and drain-source voltage of every device in the sampling path, and a row of the project's configuration holds them below the corner's AVDD. The switch turns on with its gate at AVDD and boosts once the top plate has followed.
     - ``sampler`` on ``sar_cdac`` at three corners with the binding row ``sampler_stress``.
     - Release 2 part 1: ``sampler`` runs on ``sar_cdac`` at three corners. The switch turns on with its gate near AVDD and boosts a cycle later, so the boosted gate stays within AVDD of the channel, but edge excursions inside the cell leave the row 0.10 to 0.23 V short after 45 recorded attempts. It stays in ``signoff/pending`` with its best figure, and the attempts are in ``doc/datasheet_sky130_slice.rst``.
   * - R4
     - The decision time was taken at the wrong common mode
     - medium
     - The unsplit groups always switch on one side, so the comparator's common mode at comparisons 6 to 8, which have no redundancy left, is 117 to 128 mV below VCM. At slow_hot the input pair's overdrive falls from about 0.3 V to 0.2 V there, and integration slows by a third to a half.
     - ``decision_ns`` is timed at VCM - 130 mV to the SR latch's output and held against 1.2 ns at every corner by a row of the project's configuration.
     - ``comparator_offset`` at three corners.
     - Release 2 part 2: ``comparator_offset`` times ``decision_ns`` at VCM - 130 mV on all 40 samples at three corners against the row ``decision_time`` (1.2 ns), and prints the offset there as ``offset_low_cm_mv``.
   * - R5
     - The buffer's loop could not be probed after extraction
     - high
     - A follower closed inside the cell makes the inverting input and VREFP one net after extraction, and a bench reaches only the cell's pins, so neither the loop-gain probe nor the broken-loop check can be inserted.
     - The inverting input is its own pin (VFB), ``sar_slice`` closes the follower, and the benches place the probe between VREFP and VFB with the decoupling and the CDAC load on VREFP.
     - ``buffer_loop`` at three corners.
     - Release 2 part 3: ``VFB`` is a pin of ``ref_buffer``, and ``buffer_loop`` places Tian's probe between ``VREFP`` and ``VFB`` of the extracted cell with the extracted ``sar_cdac`` in reset on VREFP. At tt the broken loop agrees within 0.02 deg (row ``buffer_methods``, at most 3 deg). ``sar_slice`` closes the follower when it exists.

4. Fourth round: the slice, transistor-level and SG13G2 work
============================================================

A fourth round read the plan and the work orders of the slice layout, the
transistor-level conversions, the bounce bench and the SG13G2 primitives before
they were filed. Its five findings and their state are listed below, followed by
F6 and F7, faults filed later against the built blocks.

.. list-table:: Findings of the fourth round
   :header-rows: 1
   :widths: 5 20 7 30 22

   * - ID
     - Finding
     - Severity
     - Fix
     - Covering test or run, and status
   * - F1
     - The settling row was one step off and let step 6 break DNL
     - high
     - Step k's settling error is held at half the redundancy of step k+1, and ``major_carry`` prints ``settled_dnl_lsb``.
     - Open: comes with ``major_carry`` (Release 2 part 5), pending as ``raptil:half_cycle_timing``.
   * - F2
     - SG13G2 LVS would never run the kit's KLayout deck
     - medium
     - ``make lvs-klayout`` runs the kit's deck on every SG13G2 cell.
     - Open: comes with the SG13G2 cells (Release 3).
   * - F3
     - CI time was judged before Release 3 was counted
     - medium
     - ``raptil:ci_time`` keeps the latest 2-core figures until all four configurations fit in 60 minutes.
     - The row stands in ``signoff/pending`` with the figures of the last 2-core clean-clone run.
   * - F4
     - Worst-value readers that gate rows had no tests
     - medium
     - Each such reader gets a case just past its limit, unequal values in both orders and missing or garbled input.
     - The driver-timing reader (``raptil/analysis/edges.py`` and ``raptil/benches/driver_timing.py``) is covered by ``tests/test_edges.py``: a gate 151 ps after its select, two unequal edges in both orders, a gate that never answers or answers the wrong way, and missing or garbled records. The VREFP-model reader comes with ``major_carry``.
   * - F5
     - The slice benches read nets that no bench could reach
     - medium
     - Benches insert sources only at pins, ``sar_slice`` labels the top plates, VREFP and the switch gates in its top cell, and a bench that cannot find a net stops.
     - ``sar_slice`` names ``TOPP``, ``TOPN``, ``VREFP`` and the 40 gate nets by text in its top cell, which ``tests/test_slice.py`` checks, and ``sar_loop`` and ``weights_match`` insert sources only at the slice's pins and read ``TOPP``, ``TOPN`` and ``VREFP`` by name. ngspice stops a run that names a missing vector, and ``tests/test_slice_weights.py`` fails records that lack a run. ``driver_timing`` stops when a gate's waveform is missing from its record.
   * - F6
     - Samplers left full-scale steps 40 mV short at slow_hot
     - high
     - Gate-to-input plate removed, faster BOOST, PASS and pre-boost edges.
     - Row ``sampler_tracking`` at three corners and -40, 27, 125 C: met, worst 1.94 mV.
   * - F7
     - Decisions with ss transistors at -40 C were never timed
     - medium
     - Row ``decision_time_cold``: ss, 1.62 V, -40 C, within half the bit period.
     - Met with ``INP`` and ``INN`` held by ideal sources: 1.557 ns at worst over 40 samples, timed from the comparator's clock pin. Late on the floating top plates of a conversion, where kickback lowers the input common mode.
