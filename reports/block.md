# Block IG_SPINE: routed with ig13 (written by itera_guard.flow.run_block)

Overall: **pass**

| item | value |
|---|---|
| cells | FA_X1 4, INV_X1 8, TAP 132, XOR2_X1 7 |
| die / core area | 1096.704 / 580.608 um^2 |
| cell area | FA_X1 153.216, INV_X1 48.384, TAP filler 258.048, TAP tapcell 8.064, XOR2_X1 112.896 um^2 |
| logic utilisation of the core | 0.542 |
| TAP from tapcell / as filler | 4 / 128 |
| period (virtual clock) | 2.0 ns |
| WNS / setup slack | 0.0 / 0.516912 ns |
| worst max path, STA / ngspice (derate out) | hit_n[3] -> ok: 1.0315 / 1.0456 ns |
| worst min path, STA / ngspice (derate out) | hit_n[6] -> cnt[0]: 0.2998 / 0.3091 ns |
| worst transition / cap / fanout | 0.155871 ns / 0.026865 pF / 2.0 |

| gate | verdict | result |
|---|---|---|
| detailed route | pass | 0 violations |
| pin access | pass | 0 pins without access |
| netlist | pass | library cells only, the Verilog's instances, every row cell (FA_X1, INV_X1, TAP, XOR2_X1) used |
| timing and limits | pass | flow/spec.yaml |
| max path in ngspice | pass | every stage within 5 % or 2 ps, the path within 5 % (ratio 1.0137) |
| min path in ngspice | pass | every stage within 5 % or 2 ps, the path within 5 % (ratio 1.0311) |
| kit DRC (full, no density) | pass | 0 items |
| kit LVS (deep) | pass | match: True |

Run times are in build/flow/verdict.json (kept out of this committed report).
