SAR state machine through d_cosim
* ------------------------------------------------------------------------------
* sar_cosim.sp   One conversion of the logic through d_cosim
* ------------------------------------------------------------------------------

.param input_lsb = 100.2

* ------------------------------------------------------------------------------
* Clock and reset
* ------------------------------------------------------------------------------
* The clock starts high, so reset is released in the low half of the frame's
* last cycle and the first conversion has its full tracking time.

Vclk   clk 0 PULSE(1.8 0 1.6567n 20p 20p 1.6467n 3.3333n)
Vrst   rst 0 PWL(0 1.8 2n 1.8 2.02n 0)

* ------------------------------------------------------------------------------
* Logic and bridges
* ------------------------------------------------------------------------------
* Both bridges get 20 ps delays and edges, because their 1 ns defaults would
* make the logic read every decision a cycle late. The logic must be compiled
* beside the deck with "iverilog -o sar_logic", the bare name in sim_args.

.model to_logic   adc_bridge(in_low=0.9 in_high=0.9 rise_delay=20p fall_delay=20p)
.model from_logic dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p)
.model logic      d_cosim simulation="ivlng" sim_args=["sar_logic"]

Ain    [clk rst cmp] [clk_d rst_d cmp_d] to_logic
Alogic [clk_d rst_d cmp_d]
+      [track_d boost_d p9_d p8_d p7_d p6_d p5_d p4_d p3_d p2_d p1_d p0_d
+       n9_d n8_d n7_d n6_d n5_d n4_d n3_d n2_d n1_d n0_d
+       c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d valid_d] logic
Aout   [track_d boost_d p9_d p8_d p7_d p6_d p5_d p4_d p3_d p2_d p1_d p0_d
+       n9_d n8_d n7_d n6_d n5_d n4_d n3_d n2_d n1_d n0_d
+       c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d valid_d]
+      [track boost p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 n9 n8 n7 n6 n5 n4 n3 n2 n1 n0
+       c7 c6 c5 c4 c3 c2 c1 c0 valid] from_logic

* ------------------------------------------------------------------------------
* Array and comparator
* ------------------------------------------------------------------------------
* Top-plate difference in LSB for a DC input, one unit on one side being
* 1 LSB. The comparator is continuous. The logic reads it at the falling
* edge, before the plates that it moves there come back through the bridges.

Bdiff  diff 0 V = input_lsb
+      + 30 * ((v(p0) - 1) - (v(n0) - 1)) + 30 * (v(p1) - v(n1))
+      + 16 * ((v(p2) - 1) - (v(n2) - 1)) + 16 * (v(p3) - v(n3))
+      + 16 * (v(p4) - v(n4)) + 8 * (v(p5) - v(n5)) + 5 * (v(p6) - v(n6))
+      + 3 * (v(p7) - v(n7)) + 2 * (v(p8) - v(n8)) + 1 * (v(p9) - v(n9))
Bcmp   cmp 0 V = v(diff) > 0 ? 1.8 : 0
Bcode  code 0 V = v(c0) + 2 * v(c1) + 4 * v(c2) + 8 * v(c3) + 16 * v(c4) + 32 * v(c5)
+      + 64 * v(c6) + 128 * v(c7)

.control
set num_threads=1
tran 10p 45n
meas tran valid_before find v(valid) at=40n
meas tran valid_after  find v(valid) at=43n
meas tran code_after   find v(code) at=44n
.endc
.end
