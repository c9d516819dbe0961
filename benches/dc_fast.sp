Rosebay-Droop DC conversion, fast mode
.param period=7.8125n fast_level={vdd} lead_in_cycles=80 max_step=122p
.include dc_conversion.spice
.end
