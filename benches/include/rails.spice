* Bench rails

* 47 nF and a 20 uA sink to VMID on each rail
crail1 rail1 vmid 47n
crail2 rail2 vmid 47n
crail3 rail3 vmid 47n
crail4 rail4 vmid 47n
crail5 rail5 vmid 47n
isink1 rail1 vmid 20u
isink2 rail2 vmid 20u
isink3 rail3 vmid 20u
isink4 rail4 vmid 20u
isink5 rail5 vmid 20u
