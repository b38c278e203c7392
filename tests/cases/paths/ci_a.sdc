# Written by helva paths --generate from seed 7 and the [paths] settings of the kit; do not edit
set_input_transition 0.1019 [get_ports in]
set_load 0.01346 [get_ports out]
