# Written by helva paths --generate from seed 6 and the [paths] settings of the kit; do not edit
set_input_transition 0.0501 [get_ports in]
set_load 0.007449 [get_ports out]
