* Reference alone at trim code 4

vdda vdda 0 {vdd}
vmid vmid 0 1.5
xref vdda 0 vmid 0 0 vdda tap1 tap2 tap3 tap4 tap5 reference
