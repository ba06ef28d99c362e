# Timing repair after the clock tree

# Allow hold buffers up to the block's own cell count, not the flow's 20%, because the
# port hold times put about a nanosecond of delay on each of 34 outputs of a small block.
repair_timing_helper -max_buffer_percent 100
detailed_placement
check_placement -verbose
