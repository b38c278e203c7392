# Written by helva paths --generate from seed 1 and the [paths] settings of the kit; do not edit
set_input_transition 0.051 [get_ports in]
set_load 0.00218 [get_ports out]
