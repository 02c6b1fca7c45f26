# GAPS: figures not yet met

No release is cut while this list holds a row. CI prints this file. The shifter rows are the goals of
reports/ls_diode.md (acceptance sweep after extraction: 1 MHz, 10 ns edges, VddH 1.2 V, 27 C, INV_X1
load); tests/test_shifters_sweep.py checks that this list holds a row for exactly the goals not met,
with the measured figure.

| figure | target | measured | why |
|---|---|---|---|
| LS_DIODE_X1 lowest working VddL at tt | <= 100 mV | 250 mV | SG13G2 bulk has no back gate and no poly bias: the latch stalls where the VddL-driven pull-down (sub-threshold, on/off ratio exp(VddL/nVt) ~ 20 at 0.1 V) meets the full-on pull-up stack; longer L and the top diodes only weaken the pull-up logarithmically. At 200 mV the first edge after a 10 us hold takes longer than the 0.5 us half period (it converts at a 20 us period); the schematic latch stalls in DC near 0.14 V. A topology change (beyond "structure kept") would be needed. |
| LS_DIODE_X1 lowest working VddL at every corner | <= 250 mV at tt, ss, ff, sf, fs | tt 250, ss 350, ff 200, sf 300, fs 300 mV | at 250 mV the tt edges already take ~0.25 us; a slow NMOS (ss, sf) weakens the VddL-driven pull-down and a slow PMOS (fs) the VddL input inverters, so the edges no longer settle inside the 0.5 us half period of a 1 MHz square wave. |
| LS_DIODE_X1 energy per transition at 300 mV tt (shifter alone) | <= 10 fJ | 21.12 fJ | 94 % of it is VddH energy: the 1.2 V latch and output inverter carry a crowbar current for as long as the slow sub-threshold pull-down (tpHL 120 ns) fights the pull-up; the paper's 5.2 fJ (at 0.2 V) leans on FDSOI back-gate bias, which shortens that fight. |
| LS_DIODE_X1 delay at 300 mV tt (both edges) | <= 30 ns | tpLH 77.77 / tpHL 120 ns | both edges are set by the sub-threshold current of the VddL input inverters and the 1 um long pull-downs (M1/M2) at 300 mV; wider pull-downs load the input inverters and raise the floor (sizing notes in the CDL). |
