# Written by helva paths --generate from seed 3 and the [paths] settings of the kit; do not edit
set_input_transition 0.0624 [get_ports in]
set_load 0.010839 [get_ports out]
