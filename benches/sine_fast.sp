Rosebay-Droop sine conversion, fast mode
.param period=7.8125n fast_level={vdd}
.include sine_conversion.spice
.end
