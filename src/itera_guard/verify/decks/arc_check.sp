* Arc check deck (a .meas deck of its own, not the table generator's): one input pin ramps up at T1,
* back down at T2, into one cell driving a load; the other inputs are held at the state under test.
* ngspice .meas does every measurement here.
* Placeholders (dollar-brace names) are filled by itera_guard.verify.resim (values only, no measurement
* logic). RAMP is the input: a linear ramp of the stated 0-100 % time, written as many short PWL
* segments so that the solver steps finely along it (every PWL corner is a breakpoint).
${MODELS}
.include ${NETLIST}
.temp ${TEMP}
.options reltol=1e-4 abstol=1e-14 vntol=1e-7 ${STEP_OPTIONS}
Vdd vdd 0 ${VDD}
Vss vss 0 0
Vin in 0 PWL(${RAMP})
${SIDES}
${INSTANCE}
Cload out 0 ${LOAD}p
.tran 0.2p ${TSTOP}n 0 ${TMAX}n

* output levels before each edge and at the end: tell the sense, prove settling
.meas tran lvl_start FIND v(out) AT=${T1}n
.meas tran lvl_mid   FIND v(out) AT=${T2}n
.meas tran lvl_end   FIND v(out) AT=${TEND}n

* edge 1 (input rises) and edge 2 (input falls): 50 % to 50 % whichever way the output goes
.meas tran dly1 TRIG v(in) VAL=${VMID} RISE=1 TARG v(out) VAL=${VMID} CROSS=1
.meas tran dly2 TRIG v(in) VAL=${VMID} FALL=1 TARG v(out) VAL=${VMID} CROSS=2

* output 20 % and 80 % crossing times per edge (difference taken in Python, any direction)
.meas tran t20_1 WHEN v(out)=${V20} CROSS=1
.meas tran t80_1 WHEN v(out)=${V80} CROSS=1
.meas tran t20_2 WHEN v(out)=${V20} CROSS=2
.meas tran t80_2 WHEN v(out)=${V80} CROSS=2

* charges (A*s) per edge: supply and ground over the Liberty's stated energy window from the edge
* start (E1, E2: internal nodes of a stack still creep after the output settled, so the window is
* part of the definition), and into the input pin during its ramp
.meas tran qvdd1 INTEG i(vdd) FROM=${T1}n TO=${E1}n
.meas tran qvss1 INTEG i(vss) FROM=${T1}n TO=${E1}n
.meas tran qvdd2 INTEG i(vdd) FROM=${T2}n TO=${E2}n
.meas tran qvss2 INTEG i(vss) FROM=${T2}n TO=${E2}n
.meas tran qin1 INTEG i(vin) FROM=${T1}n TO=${T1R}n
.meas tran qin2 INTEG i(vin) FROM=${T2}n TO=${T2R}n
.end
