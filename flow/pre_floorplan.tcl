# Cells placed by hand in the RTL, kept from the flow's buffer removal and repair

# The delay buffer on the evaluate latches' input is there for its delay, which buffer removal and the
# repair's unbuffer move would otherwise take out.
set_dont_touch [get_cells return_delay]
