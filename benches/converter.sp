* knitratio in its bench: threshold, clock, trim code, sequencer and drivers
* The deck sets vdd and supplies VDD, the logic supply vddl, RST_N and the sensor on SENS.
.param code=8
.param bit0={code - 2 * floor(code / 2)} bit1={floor(code / 2) - 2 * floor(code / 4)}
.param bit2={floor(code / 4) - 2 * floor(code / 8)} bit3={floor(code / 8)}

xcore vdd 0 vth sens t0 t1 t2 t3 rst sel cmp knitratio

* threshold source
vthreshold vth_source 0 0.3
rthreshold vth_source vth 10k

* trim code, static, through 1 kohm
bbit0 bit0_source 0 v = bit0 * v(vddl)
rbit0 bit0_source t0 1k
bbit1 bit1_source 0 v = bit1 * v(vddl)
rbit1 bit1_source t1 1k
bbit2 bit2_source 0 v = bit2 * v(vddl)
rbit2 bit2_source t2 1k
bbit3 bit3_source 0 v = bit3 * v(vddl)
rbit3 bit3_source t3 1k

* frame length, static, through 1 kohm: 3 sets four ramps a part
.param frame=3
.param fbit0={frame - 2 * floor(frame / 2)} fbit1={floor(frame / 2)}
bframe1 frame1_source 0 v = fbit1 * v(vddl)
rframe1 frame1_source frame1 1k
bframe0 frame0_source 0 v = fbit0 * v(vddl)
rframe0 frame0_source frame0 1k

* 8 MHz clock with 2 ns edges through 1 kohm
vclock clock_source 0 pulse(0 {vdd} 10n 2n 2n 60.5n 125n)
rclock clock_source clk 1k
cclock clk 0 10f

* sequencer through d_cosim
* The bridges decide at VDD/2 with no unknown band between in_low and in_high. Icarus counts 0 to x and
* x to 1 as two rising edges, and a band of 4 mV still caught a time point on one clock edge in a frame.
abridge_in [clk rst_n cmp_logic frame1 frame0] [clk_d rst_n_d cmp_d frame1_d frame0_d] bridge_in
.model bridge_in adc_bridge in_low={vdd / 2} in_high={vdd / 2}
asequencer [clk_d rst_n_d cmp_d frame1_d frame0_d] [rst_d ramp_en_d sel_d fault_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/knitratio_cosim.vvp"]
abridge_out [rst_d ramp_en_d sel_d fault_d] [rst_q ramp_en_q sel_q fault] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* the sequencer's output cells drive the core's gate drivers
xdrive_rst rst rst_q vddl 0 sg13g2_buf_1
xdrive_sel sel sel_q vddl 0 sg13g2_buf_1
* the comparator output sees a flip-flop's input
xload_cmp cmp_logic cmp vddl 0 sg13g2_buf_1
