# Model: the line and the pump held their last table values at low vctrl

The model held the cell table flat below its last point, 50 mV under the rail_lo trip, and the
pump table flat below the trip. At tt and ff the 250 MHz swing limit lies below that point, so
edges never died at low vctrl. After a reference stop vctrl falls to about 0 V (1.5 mV on the
ref_stop bench), where the self-biased pump gives a few microamps at most, but the model kept the
27 uA of the trip. When the reference returned, the first edges died, UP stayed on and lifted
vctrl past the rail_lo release within about four reference cycles, before the logic's two-cycle
rail filter could see rail_lo (logic bench, reference stop, R9).

The line deck now extends the 250 MHz table below the 250 MHz swing limit (the last point at
125 MHz), and the model takes a vctrl below the table's last point as a dead line, where every
edge is lost. The pump deck starts at 200 mV, with points 200 and 100 mV below the trip, and
the model takes the currents linearly to zero at 0 V below the table. The pump runs show a floor
of 4 to 10 uA from 200 to about 700 mV at every corner, which the coarse points follow. The
model test reference_stop_leaves_vctrl_near_zero covers the stop, and the logic bench's
reference_stops scenario, built against this model, passes on the typical set and on the
tt_027C_1v80 characterisation.
