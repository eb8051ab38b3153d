# ============================================================================
# flow_pins.tcl : fixed pins of hb_testctrl on its east edge
# ============================================================================
# The level shifters stand in a column east of the block, and the macro's
# wires land on these pins on Metal5. place_pin fixes them, so a change of
# logic or of a flow setting cannot move them.

set pin_layer  Metal5
set pin_size   {2.0 0.5}
set edge_x     95

# pin  y (um)
set pins {
    tclk       85
    tmode      82
    tsel[1]    79
    tsel[0]    76
    trst_n     73
    tap_en[3]  62
    tap_en[2]  52
    tap_en[1]  42
    tap_en[0]  32
    in_norm    22
    in_test    12
}

foreach {pin y} $pins {
    place_pin -pin_name $pin -layer $pin_layer -location [list $edge_x $y] -pin_size $pin_size
}
