* CharLib 1.0.0's own deck, unchanged but for two paths, which it built and ran for mux2i_2's A1
* falling (Y rising) with A0 = 0 and S = 1, at its slew 0.4705 ns (ours 0.282311 ns) and 0.5 fF, in the run
* of `make charlib` of 2026-12-20 (its run folder 6452_01654). It printed trans_out = 135.7564 ps: the
* rise_transition our table holds at that point (135.723 ps), where CharLib's table holds 106.141 ps,
* from its deck for A0 = 1, the side state it keeps for the whole table (the larger mean delay).
* To run again: MODELS is the kit's libs.tech/combined/sky130.lib.spice, WRAPPERS the folder charlib/wrappers.
.title SKY130_FD_SC_HD__MUX2I_2_delay
.include WRAPPERS/sky130_fd_sc_hd__mux2i_2.sp
.lib MODELS tt
Vin vin 0 PWL(0s 1.8V 0.4705183333333333ns 1.8V 0.9410366666666666ns 0.0V 4705.183333333333ns 0.0V)
Vhigh vhigh 0 1.8V
Vlow vlow 0 0.0V
Vdd_dyn vdd_dyn 0 1.8V
Vss_dyn vss_dyn 0 0.0V
Vo_cap vout wout 0
C0 wout vss_dyn 0.0005pF
Xdut vlow vin vhigh vss_dyn vdd_dyn vout SKY130_FD_SC_HD__MUX2I_2_WELLS_TIED
.options TEMP = 25.0C
.options TNOM = 25.0C
.options NOINIT
.options filetype = binary
.options autostop
.options nopage
.options nomod
.options post = 1
.options ingold = 2
.options trtol = 1
.meas TRAN prop_in_out trig v(vin) val=0.9 fall=1 targ v(vout) val=0.9 rise=1
.meas TRAN trans_out trig v(vout) val=0.36000000000000004 rise=1 targ v(vout) val=1.4400000000000002 rise=1
.tran 0.004166666666666667ns 4705.183333333333ns 0s
.end
