# Charge pump: residual charge at the soft-to-full handover

With every unit biased at all times and make-before-break park and join switches, the pump_memory testbench gives a handover charge of +1.39 fC at tt_027C_1v80, -1.74 fC at ss_125C_1v71 and +3.73 fC at ff_n40C_1v89 (+15.7, -31.0 and +30.0 ps at the full current). Nearly all of it falls in the first reset overlap after soft falls.

The parked drains of units 2 to 4 sit on vrep behind the wide park switches, while in full current they sit behind the join switch and the steering gate, which drop about 0.2 V at the source side and 0.4 V at the sink side at ff. At the handover those drains and the steered node move by that much, and at ff the park switches opened inside the next reset overlap, so part of the move was taken from vctrl. Because soft changes at any phase of the reference, this case can happen in the loop.

Not fixed yet. A park path that repeats the drop of the full-current path (a join-sized switch in series with a static copy of three quarters of the idle gate) would leave the drains where they are. The handover is already about ten times smaller than with the gate-switched units (-40.1 and -21.6 fC at tt and ss), but at ff, where the gate-switched pump gave -4.6 fC, it is no better.
