# Written by helva paths --generate from seed 4 and the [paths] settings of the kit; do not edit
set_input_transition 0.0317 [get_ports in]
set_load 0.007067 [get_ports out]
