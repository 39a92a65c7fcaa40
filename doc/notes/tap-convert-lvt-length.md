# Tap converter: no lvt PMOS at minimum length

Making the inverter chain lvt stopped ngspice with "could not find a valid modelname" on the pfet_01v8_lvt devices at l = 0.15 um. The kit's model bins for that device start at l = 0.35 um. The chain stays regular-Vt, and lvt is kept for the input pair, which already runs at l = 0.35 um.
