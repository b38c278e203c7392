# Written by helva paths --generate from seed 8 and the [paths] settings of the kit; do not edit
set_input_transition 0.0931 [get_ports in]
set_load 0.003783 [get_ports out]
