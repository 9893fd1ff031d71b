# Dummy units of the trim array seen by LVS

The first LVS of the drawn core (`signoff run signoff/core.toml --only drc,lvs`) found 152 sg13_hv_pmos in the layout against 150 in the schematic, after parallel devices were merged. The two extra devices had their sources and drains on VDD, one with its gate on PDAC and one with its gate on PCAS.

They were the 36 dummy units in the ring around the trim array. Each dummy had its source, drain and cascode node strapped to VDD, but kept its gates on the PDAC and PCAS column lines so that the lines ran unbroken through the ring. LVS merges the 36 dummy sources into one device and the 36 dummy cascodes into another, and drops a dummy only when all of its terminals are shorted, so both stayed in the comparison.

The dummies now have their gate contacts strapped to the same Metal1 bar as their sources and drains, so every terminal is on VDD. The column lines still pass through the ring, but no dummy gate touches them. The next run of the same command matched.
