# Written by helva paths --generate from seed 2 and the [paths] settings of the kit; do not edit
set_input_transition 0.0413 [get_ports in]
set_load 0.015785 [get_ports out]
