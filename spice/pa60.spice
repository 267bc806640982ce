* pa60: coils, feeds, interconnect and decoupling around the drawn core and the trim comparator

* coils resonate the device and wiring capacitance at 60 ghz
.param f_coil=60e9 q_coil=15 w_coil={2*3.14159265359*f_coil}
.param l_in_p=80p l_in_s=48p k_in=0.75
.param l_is_p=55p l_is_s=55p k_is=0.75
.param l_out_p=145p l_out_s=170p k_out=0.75
.param k_half=0.4
.param l_rf=15p l_return=5p l_feed=30p

* lumped transformer: each winding is two coupled halves around its centre tap, q_coil at f_coil
.subckt pa60_xfmr p1 pct p2 s1 sct s2 lp=100p ls=100p k=0.75 kh=0.4
lpa p1 pa_r {lp/(2*(1+kh))}
rpa pa_r pct {w_coil*lp/(2*(1+kh))/q_coil}
lpb pct pb_r {lp/(2*(1+kh))}
rpb pb_r p2 {w_coil*lp/(2*(1+kh))/q_coil}
lsa s1 sa_r {ls/(2*(1+kh))}
rsa sa_r sct {w_coil*ls/(2*(1+kh))/q_coil}
lsb sct sb_r {ls/(2*(1+kh))}
rsb sb_r s2 {w_coil*ls/(2*(1+kh))/q_coil}
kp lpa lpb {kh}
ks lsa lsb {kh}
k1 lpa lsa {k}
k2 lpb lsb {k}
k3 lpa lsb {k*kh}
k4 lpb lsa {k*kh}
.ends pa60_xfmr

* series inductance of a connection, with its loss at q_coil
.subckt pa60_wire a b l=15p
lw a mid {l}
rw mid b {w_coil*l/q_coil}
.ends pa60_wire

.subckt pa60 rf_in rf_out vcc vss code0 code1 code2 code3 code4 adaptive_en trim_en trim_ref trim_high

* input balun, single-ended primary
* both baluns return to the pad ground, because a return shared with the core's emitters closes a
* loop from the load back to the input through l_return
xw_in rf_in in_pad pa60_wire l={l_rf}
xbal_in in_pad in_pct vss drv_b_p drv_ct drv_b_n pa60_xfmr lp={l_in_p} ls={l_in_s} k={k_in} kh={k_half}
* the centre-tap resistors terminate the bases in common mode (5 ohm driver, 10 ohm output pair)
* and drop well under 1 mv at the base currents
xr_drv_ct drv_ct vb_drv_ct vss_core rppd w=40e-6 l=0.5e-6
xw_drv_b_p drv_b_p drv_in_p pa60_wire l={l_rf}
xw_drv_b_n drv_b_n drv_in_n pa60_wire l={l_rf}
xw_vb_driver vb_driver vb_drv_ct pa60_wire l={l_feed}
xdec_drv_ct vb_drv_ct vss_core cap_cmim w=20e-6 l=20e-6

* interstage transformer, primary fed from vcc, secondary from vb_out
xw_drv_c_p drv_out_p is_p1 pa60_wire l={l_rf}
xw_drv_c_n drv_out_n is_p2 pa60_wire l={l_rf}
xbal_is is_p1 is_pct is_p2 is_s1 is_sct is_s2 pa60_xfmr lp={l_is_p} ls={l_is_s} k={k_is} kh={k_half}
xw_is_feed vcc is_pct pa60_wire l={l_feed}
* centre-tap decoupling carries only common-mode current, so a few ohm in series damps
* the feed resonance near 25 ghz and keeps the common-mode collector load resistive
xdec_is_pct is_pct_rc vss_core cap_cmim w=30e-6 l=30e-6
xr_is_pct is_pct is_pct_rc vss_core rppd w=40e-6 l=0.5e-6
xw_pa_b_p is_s1 pa_in_p pa60_wire l={l_rf}
xw_pa_b_n is_s2 pa_in_n pa60_wire l={l_rf}
xw_vb_out vb_out vb_is_ct pa60_wire l={l_feed}
* a small bias-side decoupling keeps vb_out fast on envelope steps
xdec_is_sct vb_is_ct vss_core cap_cmim w=12e-6 l=12e-6
xr_is_sct is_sct vb_is_ct vss_core rppd w=20e-6 l=0.5e-6

* output balun, primary fed from vcc, single-ended secondary
xw_pa_c_p pa_out_p out_p1 pa60_wire l={l_rf}
xw_pa_c_n pa_out_n out_p2 pa60_wire l={l_rf}
xbal_out out_p1 out_pct out_p2 out_pad out_sct vss pa60_xfmr lp={l_out_p} ls={l_out_s} k={k_out} kh={k_half}
xw_out_feed vcc out_pct pa60_wire l={l_feed}
xdec_out_pct out_pct_rc vss_core cap_cmim w=30e-6 l=30e-6
xr_out_pct out_pct out_pct_rc vss_core rppd w=80e-6 l=0.5e-6
xw_out out_pad rf_out pa60_wire l={l_rf}

* supply decoupling and emitter return
* 2.5 ohm in series damps the decoupling against the return inductance, which
* otherwise resonate near 46 ghz and couple both stages through vss_core
xdec_vcc vcc_rc vss_core cap_cmim w=40e-6 l=40e-6
xr_vcc vcc vcc_rc vss_core rppd w=80e-6 l=0.5e-6
xw_return vss_core vss pa60_wire l={l_return}

xcore drv_in_p drv_in_n vb_driver drv_out_p drv_out_n pa_in_p pa_in_n vb_out
+ pa_out_p pa_out_n code0 code1 code2 code3 code4 adaptive_en vcc vss_core pa60_core
xcomparator vb_out trim_ref trim_en trim_high vcc vss_core pa60_trim_comparator

.ends pa60
