# The stock global route step redefines LCLK from its period alone, which
# moves the update edge to 250 ns, so the constraints are read again before
# the routed steps inherit that clock.
source $::env(PREDICTOR_SDC)
set_propagated_clock [all_clocks]
