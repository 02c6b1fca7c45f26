* Leakage check deck (a .meas deck of its own): DC sweep of one input over both logic levels,
* supply current read by .meas at each level. Placeholders (dollar-brace names) filled by
* itera_guard.verify.resim.
${MODELS}
.include ${NETLIST}
.temp ${TEMP}
Vdd vdd 0 ${VDD}
Vss vss 0 0
Vin in 0 0
${SIDES}
${INSTANCE}
.dc Vin 0 ${VDD} ${VDD}
.meas dc ivdd_lo FIND i(vdd) AT=0
.meas dc ivdd_hi FIND i(vdd) AT=${VDD}
.end
