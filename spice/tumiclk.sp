* tumiclk top level: analog blocks and the interface buffers of the logic

.subckt tumiclk ref_in clk_out cen14_d cen13_d cen12_d cen11_d cen10_d cen9_d cen8_d cen7_d cen6_d cen5_d cen4_d cen3_d cen2_d cen1_d cen0_d
+ fine8_d fine7_d fine6_d fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d inj_en_d fall_d
+ dly4_d dly3_d dly2_d dly1_d dly0_d nsel1 nsel0 up3 up2 up1 up0 dn3 dn2 dn1 dn0 chop
+ ref_ck_d div_ck_d bb0_d bb1_d bb2_d dec vdd vss

* reference path
Xrefrx ref_in ref_ck vdd vss refrx
Xpulse ref_ck inj_en fall dly4 dly3 dly2 dly1 dly0 inj_n inj_p samp_ck vdd vss pulsegen

* ring and its node loads
Xring x0 x1 x2 cen14 cen13 cen12 cen11 cen10 cen9 cen8 cen7 cen6 cen5 cen4 cen3 cen2 cen1 cen0 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vdd vss ring
Xinj x0 inj_n inj_p vdd vss injpair
Xinj_dummy1 x1 vss vdd vdd vss injpair
Xinj_dummy2 x2 vss vdd vdd vss injpair
Xpresc_dummy0 x0 vdd vss prescdummy
Xpresc_dummy2 x2 vdd vss prescdummy
Xout_dummy0 x0 vdd vss outbufdummy
Xout_dummy1 x1 vdd vss outbufdummy
Xlatch0 samp_ck x0 bb0 vdd vss strongarm
Xlatch1 samp_ck x1 bb1 vdd vss strongarm
Xlatch2 samp_ck x2 bb2 vdd vss strongarm

* divider on x1
Xpresc x1 mc presc_q vdd vss presc23
Xswallow presc_q nsel1 nsel0 mc div_ck vdd vss swallow

* output on x2
Xout x2 up3 up2 up1 up0 dn3 dn2 dn1 dn0 clk_out clk_outb vdd vss outbuf
Xduty clk_out clk_outb chop ref_ck dec vdd vss dutydet

* wire load on the nets between blocks
Cw_x0 x0 vss {cwire}
Cw_x1 x1 vss {cwire}
Cw_x2 x2 vss {cwire}
Cw_ref_ck ref_ck vss {cwire}
Cw_inj_n inj_n vss {cwire}
Cw_inj_p inj_p vss {cwire}
Cw_samp_ck samp_ck vss {cwire}
Cw_mc mc vss {cwire}
Cw_presc_q presc_q vss {cwire}
Cw_div_ck div_ck vss {cwire}
Cw_clk_out clk_out vss {cwire}
Cw_clk_outb clk_outb vss {cwire}
Cw_bb0 bb0 vss {cwire}
Cw_bb1 bb1 vss {cwire}
Cw_bb2 bb2 vss {cwire}
Cw_inj_en inj_en vss {cwire}
Cw_fall fall vss {cwire}
Cw_dly4 dly4 vss {cwire}
Cw_dly3 dly3 vss {cwire}
Cw_dly2 dly2 vss {cwire}
Cw_dly1 dly1 vss {cwire}
Cw_dly0 dly0 vss {cwire}
Cw_cen0 cen0 vss {cwire}
Cw_cen1 cen1 vss {cwire}
Cw_cen2 cen2 vss {cwire}
Cw_cen3 cen3 vss {cwire}
Cw_cen4 cen4 vss {cwire}
Cw_cen5 cen5 vss {cwire}
Cw_cen6 cen6 vss {cwire}
Cw_cen7 cen7 vss {cwire}
Cw_cen8 cen8 vss {cwire}
Cw_cen9 cen9 vss {cwire}
Cw_cen10 cen10 vss {cwire}
Cw_cen11 cen11 vss {cwire}
Cw_cen12 cen12 vss {cwire}
Cw_cen13 cen13 vss {cwire}
Cw_cen14 cen14 vss {cwire}
Cw_fine0 fine0 vss {cwire}
Cw_fine1 fine1 vss {cwire}
Cw_fine2 fine2 vss {cwire}
Cw_fine3 fine3 vss {cwire}
Cw_fine4 fine4 vss {cwire}
Cw_fine5 fine5 vss {cwire}
Cw_fine6 fine6 vss {cwire}
Cw_fine7 fine7 vss {cwire}
Cw_fine8 fine8 vss {cwire}

* logic outputs, one kit buffer behind each bridge
Xbuf_cen14 vss vdd cen14_d cen14 BUFx2_ASAP7_75t_R
Xbuf_cen13 vss vdd cen13_d cen13 BUFx2_ASAP7_75t_R
Xbuf_cen12 vss vdd cen12_d cen12 BUFx2_ASAP7_75t_R
Xbuf_cen11 vss vdd cen11_d cen11 BUFx2_ASAP7_75t_R
Xbuf_cen10 vss vdd cen10_d cen10 BUFx2_ASAP7_75t_R
Xbuf_cen9 vss vdd cen9_d cen9 BUFx2_ASAP7_75t_R
Xbuf_cen8 vss vdd cen8_d cen8 BUFx2_ASAP7_75t_R
Xbuf_cen7 vss vdd cen7_d cen7 BUFx2_ASAP7_75t_R
Xbuf_cen6 vss vdd cen6_d cen6 BUFx2_ASAP7_75t_R
Xbuf_cen5 vss vdd cen5_d cen5 BUFx2_ASAP7_75t_R
Xbuf_cen4 vss vdd cen4_d cen4 BUFx2_ASAP7_75t_R
Xbuf_cen3 vss vdd cen3_d cen3 BUFx2_ASAP7_75t_R
Xbuf_cen2 vss vdd cen2_d cen2 BUFx2_ASAP7_75t_R
Xbuf_cen1 vss vdd cen1_d cen1 BUFx2_ASAP7_75t_R
Xbuf_cen0 vss vdd cen0_d cen0 BUFx2_ASAP7_75t_R
* fine bits through finedrv, so all nine switch together at a carry
Xbuf_fine8 vss vdd fine8_d fine8_buf BUFx2_ASAP7_75t_R
Xbuf_fine7 vss vdd fine7_d fine7_buf BUFx2_ASAP7_75t_R
Xbuf_fine6 vss vdd fine6_d fine6_buf BUFx2_ASAP7_75t_R
Xbuf_fine5 vss vdd fine5_d fine5_buf BUFx2_ASAP7_75t_R
Xbuf_fine4 vss vdd fine4_d fine4_buf BUFx2_ASAP7_75t_R
Xbuf_fine3 vss vdd fine3_d fine3_buf BUFx2_ASAP7_75t_R
Xbuf_fine2 vss vdd fine2_d fine2_buf BUFx2_ASAP7_75t_R
Xbuf_fine1 vss vdd fine1_d fine1_buf BUFx2_ASAP7_75t_R
Xbuf_fine0 vss vdd fine0_d fine0_buf BUFx2_ASAP7_75t_R
Xfinedrv fine8_buf fine7_buf fine6_buf fine5_buf fine4_buf fine3_buf fine2_buf fine1_buf fine0_buf fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vdd vss finedrv
Cw_fine8_buf fine8_buf vss {cwire}
Cw_fine7_buf fine7_buf vss {cwire}
Cw_fine6_buf fine6_buf vss {cwire}
Cw_fine5_buf fine5_buf vss {cwire}
Cw_fine4_buf fine4_buf vss {cwire}
Cw_fine3_buf fine3_buf vss {cwire}
Cw_fine2_buf fine2_buf vss {cwire}
Cw_fine1_buf fine1_buf vss {cwire}
Cw_fine0_buf fine0_buf vss {cwire}
Xbuf_inj_en vss vdd inj_en_d inj_en BUFx2_ASAP7_75t_R
Xbuf_fall vss vdd fall_d fall BUFx2_ASAP7_75t_R
Xbuf_dly4 vss vdd dly4_d dly4 BUFx2_ASAP7_75t_R
Xbuf_dly3 vss vdd dly3_d dly3 BUFx2_ASAP7_75t_R
Xbuf_dly2 vss vdd dly2_d dly2 BUFx2_ASAP7_75t_R
Xbuf_dly1 vss vdd dly1_d dly1 BUFx2_ASAP7_75t_R
Xbuf_dly0 vss vdd dly0_d dly0 BUFx2_ASAP7_75t_R

* logic inputs, one kit buffer ahead of each bridge
Xbuf_ref_ck vss vdd ref_ck ref_ck_d BUFx2_ASAP7_75t_R
Xbuf_div_ck vss vdd div_ck div_ck_d BUFx2_ASAP7_75t_R
Xbuf_bb0 vss vdd bb0 bb0_d BUFx2_ASAP7_75t_R
Xbuf_bb1 vss vdd bb1 bb1_d BUFx2_ASAP7_75t_R
Xbuf_bb2 vss vdd bb2 bb2_d BUFx2_ASAP7_75t_R

.ends tumiclk
