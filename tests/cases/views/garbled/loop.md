# loop over the corners

    row loop_pm, met on the schematic: fast deg (at least 55) at slow_cold; 4 values from 56.1 to 59.4
