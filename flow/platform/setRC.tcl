# RC of corner 'typ' (Liberty lib/ig13_typ_1p20V_25C.lib): written by itera_guard.flow from
# flow/spec.yaml (values of the kit platform's setRC.tcl, typical). Edit the spec.
set_layer_rc -layer Metal1 -resistance 0.00854576 -capacitance 1e-10
set_layer_rc -layer Metal2 -resistance 0.00253519 -capacitance 0.000169121
set_layer_rc -layer Metal3 -resistance 0.00154329 -capacitance 0.000182832
set_layer_rc -layer Metal4 -resistance 0.000631424 -capacitance 0.000166454
set_layer_rc -layer Metal5 -resistance 0.000684051 -capacitance 8.57431e-05
set_wire_rc -signal -resistance 0.00207259 -capacitance 0.000173072
set_wire_rc -clock -resistance 0.00248603 -capacitance 0.000144812
set_layer_rc -via Via1 -resistance 0.002
set_layer_rc -via Via2 -resistance 0.002
set_layer_rc -via Via3 -resistance 0.002
set_layer_rc -via Via4 -resistance 0.002
set_layer_rc -via TopVia1 -resistance 0.0004
set_layer_rc -via TopVia2 -resistance 0.00022
