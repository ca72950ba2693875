# The delay cells on the counters' upper clear are buffers to the flow, which
# removes buffers in the floorplan's timing repair and before placement.
set_dont_touch [get_cells {counter_channel_a.clear_delay counter_channel_b.clear_delay}]
