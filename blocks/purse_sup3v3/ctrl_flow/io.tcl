# all signal pins on the south edge (Metal2), toward the analog part below
set_io_pin_constraint -region bottom:* -pin_names [get_ports *]
