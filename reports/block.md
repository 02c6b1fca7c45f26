# Block IG_SPINE: routed with ig13 (written by itera_guard.flow.run_block)

Overall: **pass**

| item | value |
|---|---|
| cells | INV_X1 48, TAP 144 |
| die / core area | 1096.704 / 580.608 um^2 |
| cell area | INV_X1 290.304, TAP filler 282.24, TAP tapcell 8.064 um^2 |
| logic utilisation of the core | 0.5 |
| TAP from tapcell / as filler | 4 / 140 |
| period (virtual clock) | 1.0 ns |
| WNS / setup slack | 0.0 / 0.442872 ns |
| worst transition / cap / fanout | 0.050417 ns / 0.010235 pF / 1.0 |

| gate | verdict | result |
|---|---|---|
| detailed route | pass | 0 violations |
| pin access | pass | 0 pins without access |
| netlist | pass | library cells only |
| timing and limits | pass | flow/spec.yaml |
| kit DRC (full, no density) | pass | 0 items |
| kit LVS (deep) | pass | match: True |

Run times are in build/flow/verdict.json (kept out of this committed report).
