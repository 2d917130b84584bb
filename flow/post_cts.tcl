# Timing repair after the clock tree
# Every output needs about two delay cells to wait for the slice latches, which passes the stock 20% buffer limit of repair_timing.
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper -max_buffer_percent 100
detailed_placement
check_placement -verbose
