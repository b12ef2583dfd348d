* Reference and tap string

.subckt reference VDDA VSS VMID TRIM0 TRIM1 TRIM2 TAP1 TAP2 TAP3 TAP4 TAP5
xbias VDDA VSS TRIM0 TRIM1 TRIM2 top vt_reference
xstring top VMID TAP1 TAP2 TAP3 TAP4 TAP5 VSS tap_string

* Estimated wire loads of the routes to the comparators and the tap mux
cwire_top top VSS 20f
cwire1 TAP1 VSS 40f
cwire2 TAP2 VSS 40f
cwire3 TAP3 VSS 40f
cwire4 TAP4 VSS 40f
cwire5 TAP5 VSS 40f
.ends
