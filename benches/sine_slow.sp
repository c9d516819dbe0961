Rosebay-Droop sine conversion, slow mode
.param period=31.25n fast_level=0 max_step={period/16}
.include sine_conversion.spice
.end
