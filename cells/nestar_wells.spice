.subckt nestar_wells vss ve vg1

* DEEP N-WELL JUNCTIONS OF THE REFERENCE
* Magic extracts the well junctions of nestar_ref as capacitance only, and LVS refuses
* a diode that no device draws, so the kit's junction diodes sit here, beside the
* reference, for the schematic and the extracted runs alike. The deep n-wells of
* M2/M3 and of the start-up's replica are tied to ve, over p-wells at vg1. Areas
* (um2) and perimeters (um) are the drawn ones that make layout lists by net. In an
* extracted run the junction capacitance is counted twice, here and in the extraction.
XDdnw vss ve sky130_fd_pr__model__parasitic__diode_ps2dn area=3156.08 perim=294.55
XDpwell vg1 ve sky130_fd_pr__model__parasitic__diode_pw2dn area=2861.19 perim=278.07

.ends nestar_wells
