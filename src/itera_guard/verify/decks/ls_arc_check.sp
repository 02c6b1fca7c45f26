* Level-shifter arc check deck (a .meas deck of its own, not the table generator ls_nldm.py): A is a
* square wave in the VddL domain (linear ramps 0..VddL), Y drives a load on the VddH side. The bench
* settles ${PRE} whole periods and measures period ${N} (the edges number ${N}); ngspice .meas does
* every measurement here. Placeholders (dollar-brace names) are filled by itera_guard.verify.ls_resim
* (values only, no measurement logic). RAMP is A: linear ramps written as many short PWL segments.
${MODELS}
.include ${NETLIST}
.temp ${TEMP}
.options reltol=1e-4 abstol=1e-14 vntol=1e-7 chgtol=1e-18 trtol=1
VH vddh 0 ${VDDH}
VL vddl 0 ${VDDL}
Vss vss 0 0
Vin in 0 PWL(${RAMP})
${INSTANCE}
Cload out 0 ${LOAD}p
.tran 0.2p ${TSTOP}n 0 ${TMAX}n

* Y at the start of the measured rising and falling input edges and a half period after the second
.meas tran lvl_r FIND v(out) AT=${TR}n
.meas tran lvl_f FIND v(out) AT=${TF}n
.meas tran lvl_end FIND v(out) AT=${TEND}n

* delays: 50 % of VddL at A to 50 % of VddH at Y, edge number N of each direction
.meas tran dly_r TRIG v(in) VAL=${VIN_MID} RISE=${N} TARG v(out) VAL=${VOUT_MID} RISE=${N}
.meas tran dly_f TRIG v(in) VAL=${VIN_MID} FALL=${N} TARG v(out) VAL=${VOUT_MID} FALL=${N}

* output transitions: Y from 20 % to 80 % of VddH (rising) and 80 % to 20 % (falling) on the measured
* edges, measured as differences (absolute times near microseconds would lose digits)
.meas tran tr_r TRIG v(out) VAL=${V20} RISE=${N} TARG v(out) VAL=${V80} RISE=${N}
.meas tran tr_f TRIG v(out) VAL=${V80} FALL=${N} TARG v(out) VAL=${V20} FALL=${N}

* charges (A*s): each supply over the Liberty's energy window from each measured edge start
* (ER, EF), and into A during its ramps
.meas tran qvh_r INTEG i(vh) FROM=${TR}n TO=${ER}n
.meas tran qvl_r INTEG i(vl) FROM=${TR}n TO=${ER}n
.meas tran qvh_f INTEG i(vh) FROM=${TF}n TO=${EF}n
.meas tran qvl_f INTEG i(vl) FROM=${TF}n TO=${EF}n
.meas tran qin_r INTEG i(vin) FROM=${TR}n TO=${TRR}n
.meas tran qin_f INTEG i(vin) FROM=${TF}n TO=${TFR}n
.end
