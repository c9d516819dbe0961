Rosebay-Droop DC conversion, fast mode
.param period=7.8125n fast_level={vdd}
.include dc_conversion.spice
.end
