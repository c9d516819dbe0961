Rosebay-Droop sine conversion, fast mode
.param period=7.8125n fast_level={vdd} max_step=122p
.include sine_conversion.spice
.end
