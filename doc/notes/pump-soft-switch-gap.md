# Charge pump: the soft-mode switches left the extra units floating

In soft mode the drains of units 2 to 4 are parked on vrep, and at the handover they are joined to the steered node instead. The first version drove the park and join switches from the same two inverters, so the PMOS park switch opened before the PMOS join switch closed. In the pump_memory testbench at ff_n40C_1v89 the three source drains then rose to 1.75 V and the three sink drains fell to 0.57 V within 0.6 ns. Their gate coupling moved vbp2 by 20 mV, the first full-current reset overlap after the handover delivered about -11 fC to vctrl, and the handover charge was -9.9 fC (about -77 ps at the full current).

The switches are now make before break. The join switches close as soon as soft falls and the park switches open two slow stages later, and the other way round when soft rises. The same testbench then showed the parked drains within 20 mV of their level before the handover, and vbp2 within 0.3 mV. A first delay of four stages (about 0.6 ns) left the park and join switches both closed through the next reset overlap at tt_027C_1v80, which lost 2.6 fC in that cycle and returned 1.9 fC in the next, so the delay was cut to two stages.
