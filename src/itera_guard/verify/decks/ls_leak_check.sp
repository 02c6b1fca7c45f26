* Level-shifter leakage check deck (a .meas deck of its own): DC sweep of A over both VddL-domain levels,
* each supply's current and Y read by .meas at each level. Placeholders (dollar-brace names) filled by
* itera_guard.verify.ls_resim.
${MODELS}
.include ${NETLIST}
.temp ${TEMP}
VH vddh 0 ${VDDH}
VL vddl 0 ${VDDL}
Vss vss 0 0
Vin in 0 0
${INSTANCE}
.dc Vin 0 ${VDDL} ${VDDL}
.meas dc ivh_lo FIND i(vh) AT=0
.meas dc ivl_lo FIND i(vl) AT=0
.meas dc vy_lo FIND v(out) AT=0
.meas dc ivh_hi FIND i(vh) AT=${VDDL}
.meas dc ivl_hi FIND i(vl) AT=${VDDL}
.meas dc vy_hi FIND v(out) AT=${VDDL}
.end
