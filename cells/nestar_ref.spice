.subckt nestar_ref vdd vss vref ve vg1 icopy ibias

xcore vdd vss ve vg1 vref g4 g6 nestar_core
xmirror vdd vss ve vg1 vref g4 g6 icopy ibias pgate pcas nestar_mirror
xstartup vdd vss ve vg1 pgate pcas nestar_startup

.ends nestar_ref
