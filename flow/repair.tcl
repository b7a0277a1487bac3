# timing repair once the clock tree is built: setup first, then hold with its margin
repair_timing_helper -setup
repair_timing_helper -hold

detailed_placement
check_placement -verbose
