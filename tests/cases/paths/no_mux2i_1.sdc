# Written by helva paths --generate from seed 5 and the [paths] settings of the kit; do not edit
set_input_transition 0.1637 [get_ports in]
set_load 0.003898 [get_ports out]
