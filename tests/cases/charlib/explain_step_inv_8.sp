* CharLib 1.0.0's own deck for inv_8's A rising at its slew 0.016667 ns (ours 0.01 ns) and 0.5 fF (run folder
* 6452_00100 of `make charlib` of 2026-12-20), with one change: its .tran step, 0.0041667 ns (a quarter of
* its least slew, which ngspice also takes as the largest step), cut to 0.00005 ns. CharLib's run printed
* trans_out = 5.1138 ps; this deck, run on 2026-12-20 (ngspice-45, the kit's spinit as .spiceinit), printed
* 4.6647 ps; our fall_transition there is 4.6716 ps. The -8.65 % is CharLib's time step on a 5 ps edge.
* To run again: MODELS is the kit's libs.tech/combined/sky130.lib.spice, WRAPPERS the folder charlib/wrappers.
.title SKY130_FD_SC_HD__INV_8_delay
.include WRAPPERS/sky130_fd_sc_hd__inv_8.sp
.lib MODELS tt
Vin vin 0 PWL(0s 0.0V 0.016666666666666666ns 0.0V 0.03333333333333333ns 1.8V 166.66666666666666ns 1.8V)
Vhigh vhigh 0 1.8V
Vlow vlow 0 0.0V
Vdd_dyn vdd_dyn 0 1.8V
Vss_dyn vss_dyn 0 0.0V
Vo_cap vout wout 0
C0 wout vss_dyn 0.0005pF
Xdut vin vss_dyn vdd_dyn vout SKY130_FD_SC_HD__INV_8_WELLS_TIED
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
.meas TRAN prop_in_out trig v(vin) val=0.9 rise=1 targ v(vout) val=0.9 fall=1
.meas TRAN trans_out trig v(vout) val=1.4400000000000002 fall=1 targ v(vout) val=0.36000000000000004 fall=1
.tran 0.00005ns 166.66666666666666ns 0s
.end
