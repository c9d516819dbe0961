Rosebay-Droop sine conversion, fast mode
.param period=7.8125n fast_level={vdd} max_step={period/16}
.include sine_conversion.spice
.end
