# The clock-tree builder clones clock inverters next to their loads and deletes
# the original, which would take the divided clocks' source pins with it.
set_dont_touch [get_cells {counter_channel_a.carry_inverter counter_channel_b.carry_inverter}]
