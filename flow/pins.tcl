# PIN SIDES
# The analog blocks and the en buffer sit left of the logic in the macro, and
# the macro's other pins right of it.
set_io_pin_constraint -pin_names {en dec trim[5] trim[4] trim[3] trim[2] trim[1] trim[0] tap[4] tap[3] tap[2] tap[1] tap[0] follow cal strobe} -region left:*
set_io_pin_constraint -pin_names {clk gain[2] gain[1] gain[0] done} -region right:*
