* BIAS CURRENT
* The 10 uA comes from a PMOS mirror on its own supply, as from the radio's reference, into the pin's
* pad and wiring capacitance. An ideal current source into the pin stalled the time step.
iref bias_ref 0 10u
xbias_diode bias_ref bias_ref bias_supply bias_supply sg13_lv_pmos w=4u l=2u ng=1 m=1
xbias_out ibias bias_ref bias_supply bias_supply sg13_lv_pmos w=4u l=2u ng=1 m=1
cbias_pad ibias 0 1p
