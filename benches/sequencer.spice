* ------------------------------------------------------------------------------
* sequencer.spice    Power sequencer in Icarus, bridged to vddl logic
* ------------------------------------------------------------------------------
* Build build/sequencer.vvp first (make logic). sg13g2_buf_2 comes from the
* stdcell library that host.spice includes.

* ------------------------------------------------------------------------------
* Bridge and co-simulation models
* ------------------------------------------------------------------------------
* The input bridge has one threshold at vddl/2. A band between in_low and
* in_high passes through the unknown state, and Icarus counts both 0 to x and
* x to 1 as a rising edge, so every clock edge would clock the logic twice.

.model sequencer_in  adc_bridge(in_low={vddl/2} in_high={vddl/2}
+                               rise_delay=50p fall_delay=50p)
.model sequencer_out dac_bridge(out_low=0 out_high={vddl} out_undef={vddl/2}
+                               t_rise=50p t_fall=50p)
.model sequencer_rtl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"] delay=300p)

* ------------------------------------------------------------------------------
* Sequencer
* ------------------------------------------------------------------------------

.subckt sequencer clk rst_n en
+ trim_drv_in0 trim_drv_in1 trim_drv_in2 trim_drv_in3 trim_drv_in4
+ trim_pa_in0 trim_pa_in1 trim_pa_in2 trim_pa_in3 trim_pa_in4
+ en_bias en_cas ready
+ trim_drv0 trim_drv1 trim_drv2 trim_drv3 trim_drv4
+ trim_pa0 trim_pa1 trim_pa2 trim_pa3 trim_pa4
+ vddl gnd

* The bridges list the module's ports in order, each vector most significant
* bit first
ainput  [clk rst_n en
+        trim_drv_in4 trim_drv_in3 trim_drv_in2 trim_drv_in1 trim_drv_in0
+        trim_pa_in4 trim_pa_in3 trim_pa_in2 trim_pa_in1 trim_pa_in0]
+       [d_clk d_rst_n d_en
+        d_drv_in4 d_drv_in3 d_drv_in2 d_drv_in1 d_drv_in0
+        d_pa_in4 d_pa_in3 d_pa_in2 d_pa_in1 d_pa_in0]  sequencer_in

artl    [d_clk d_rst_n d_en
+        d_drv_in4 d_drv_in3 d_drv_in2 d_drv_in1 d_drv_in0
+        d_pa_in4 d_pa_in3 d_pa_in2 d_pa_in1 d_pa_in0]
+       [d_en_bias d_en_cas d_ready
+        d_drv4 d_drv3 d_drv2 d_drv1 d_drv0
+        d_pa4 d_pa3 d_pa2 d_pa1 d_pa0]  sequencer_rtl

aoutput [d_en_bias d_en_cas d_ready
+        d_drv4 d_drv3 d_drv2 d_drv1 d_drv0
+        d_pa4 d_pa3 d_pa2 d_pa1 d_pa0]
+       [q_en_bias q_en_cas q_ready
+        q_drv4 q_drv3 q_drv2 q_drv1 q_drv0
+        q_pa4 q_pa3 q_pa2 q_pa1 q_pa0]  sequencer_out

* Output drivers
xbuf_en_bias  en_bias    q_en_bias  vddl  gnd  sg13g2_buf_2
xbuf_en_cas   en_cas     q_en_cas   vddl  gnd  sg13g2_buf_2
xbuf_ready    ready      q_ready    vddl  gnd  sg13g2_buf_2
xbuf_drv0     trim_drv0  q_drv0     vddl  gnd  sg13g2_buf_2
xbuf_drv1     trim_drv1  q_drv1     vddl  gnd  sg13g2_buf_2
xbuf_drv2     trim_drv2  q_drv2     vddl  gnd  sg13g2_buf_2
xbuf_drv3     trim_drv3  q_drv3     vddl  gnd  sg13g2_buf_2
xbuf_drv4     trim_drv4  q_drv4     vddl  gnd  sg13g2_buf_2
xbuf_pa0      trim_pa0   q_pa0      vddl  gnd  sg13g2_buf_2
xbuf_pa1      trim_pa1   q_pa1      vddl  gnd  sg13g2_buf_2
xbuf_pa2      trim_pa2   q_pa2      vddl  gnd  sg13g2_buf_2
xbuf_pa3      trim_pa3   q_pa3      vddl  gnd  sg13g2_buf_2
xbuf_pa4      trim_pa4   q_pa4      vddl  gnd  sg13g2_buf_2

.ends sequencer
