# GAPS: figures not yet met

No release is cut while this list holds a row. CI prints this file.

| figure | target | measured | why |
|---|---|---|---|
| LS_DIODE_X1 lowest VddL converting at tt after extraction (1 MHz, VddH 1.2 V, 25 C) | 0.10 V | 0.25 V (reports/shifters.md) | SG13G2 bulk has no back gate and no poly bias: the latch stalls where the VddL-driven pull-down (sub-threshold, on/off ratio exp(VddL/nVt) ~ 20 at 0.1 V) meets the full-on pull-up stack; longer L and the top diodes only weaken the pull-up logarithmically. At 0.25 V the 1 MHz floor is set by delay (about 0.3-0.5 us per edge); at a 20 us period it converts down to 0.20 V, and the schematic latch stalls in DC near 0.14 V. A topology change (beyond "structure kept") would be needed. |
| LS_DIODE_X1 converts at 0.25 V at every corner (tt, ff, ss, sf, fs; 25 C, 1.2 V) | all five | tt and ff convert; fs, sf and ss do not (reports/shifters.md, goal rows) | at 0.25 V the tt edges already take ~0.25 us; a slow NMOS (ss, sf) weakens the VddL-driven pull-down and a slow PMOS (fs) the VddL input inverters, so the edges no longer settle within the 0.45 us sample point of a 1 MHz square wave (ss converts at 0.40 V, hot and cold). |
