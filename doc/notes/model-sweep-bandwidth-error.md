# Model: one lost edge in a bandwidth step ended the whole sweep

On the ss_125C_1v71 parameters of the first characterisation, `colvane-model sweep` stopped
with "an edge after the phase step gave no fb edge" and printed no figure: at one grid frequency
the settled lock sat next to the swing limit, and the 20 ps phase step of the bandwidth
measurement pushed an edge past it.

The sweep now records such a point as an unmeasured bandwidth with that reason, lists it among
the failures and goes on, so the sweep prints every figure.
