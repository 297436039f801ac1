* brudiv_ctrl in d_cosim loads inj_en, en and the code from one 7-bit frame, msb first, and
* its outputs reach the divider through kit buffers
.param frame_bit0=1 frame_bit1=1
vrst_n rst_n 0 pwl(0 0 {t_reset} 0 {t_reset + edge} {vdd})
vclk clk 0 pulse(0 {vdd} {t_clock} {edge} {edge} {period / 2 - edge} {period})
vcsb csb 0 pwl(0 {vdd} {t_select} {vdd} {t_select + edge} 0 {t_release} 0 {t_release + edge} {vdd})
vsdi sdi 0 pwl(0 0
+ {t_data} 0 {t_data + edge} {vdd * frame_bit0}
+ {t_data + period} {vdd * frame_bit0} {t_data + period + edge} {vdd * frame_bit1}
+ {t_data + 2 * period} {vdd * frame_bit1} {t_data + 2 * period + edge} {vdd * bit4}
+ {t_data + 3 * period} {vdd * bit4} {t_data + 3 * period + edge} {vdd * bit3}
+ {t_data + 4 * period} {vdd * bit3} {t_data + 4 * period + edge} {vdd * bit2}
+ {t_data + 5 * period} {vdd * bit2} {t_data + 5 * period + edge} {vdd * bit1}
+ {t_data + 6 * period} {vdd * bit1} {t_data + 6 * period + edge} {vdd * bit0}
+ {t_data + 7 * period} {vdd * bit0} {t_data + 7 * period + edge} 0)

astimulus [clk rst_n csb sdi] [clk_d rst_n_d csb_d sdi_d] stimulus_bridge
* equal thresholds keep clk out of x, which the logic would take as a second edge
.model stimulus_bridge adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=50p fall_delay=50p
actrl [clk_d rst_n_d csb_d sdi_d] [inj_en_d en_d d4_d d3_d d2_d d1_d d0_d] ctrl_cosim
.model ctrl_cosim d_cosim simulation="ivlng" sim_args=["brudiv_ctrl_cosim.vvp"] delay=10p
aoutputs [inj_en_d en_d d4_d d3_d d2_d d1_d d0_d] [inj_en_drive en_drive d4_drive d3_drive d2_drive d1_drive d0_drive] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} input_load=1f t_rise=50p t_fall=50p

xinj_en inj_en_drive inj_en vddb 0 pin_driver
xen en_drive en vddb 0 pin_driver
xd0 d0_drive d0 vddb 0 pin_driver
xd1 d1_drive d1 vddb 0 pin_driver
xd2 d2_drive d2 vddb 0 pin_driver
xd3 d3_drive d3 vddb 0 pin_driver
xd4 d4_drive d4 vddb 0 pin_driver
