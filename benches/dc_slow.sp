Rosebay-Droop DC conversion, slow mode
.param period=31.25n fast_level=0 lead_in_cycles=48 max_step=122p
.include dc_conversion.spice
.end
