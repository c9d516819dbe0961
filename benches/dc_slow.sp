Rosebay-Droop DC conversion, slow mode
.param period=31.25n fast_level=0
.include dc_conversion.spice
.end
