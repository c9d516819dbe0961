Rosebay-Droop DC conversion, slow mode
.param period=31.25n fast_level=0 lead_in_cycles=32 max_step={period/16}
.include dc_conversion.spice
.end
