* Velsel supply sequencing rig
.include rig.spice

* Power up and down in the allowed order, then bring vdd33 up last
vdd33 vdd33 0 pwl(0 0 10u {vdd} 33u {vdd} 43u 0 55u 0 65u {vdd} 80u {vdd})
vdd12 vdd12 0 pwl(0 0 16u 0 18u {vdd12} 25u {vdd12} 27u 0 45u 0 47u {vdd12} 80u {vdd12})
vlogic logic 0 pwl(0 0 16u 0 18u {vdd12} 25u {vdd12} 27u 0 45u 0 47u {vdd12} 80u {vdd12})

* Hold code 5 and the enable on the pins while the logic supply is up
vad0 ad0 0 pwl(0 0 16u 0 18u {vdd12} 25u {vdd12} 27u 0 45u 0 47u {vdd12} 80u {vdd12})
vad1 ad1 0 0
vad2 ad2 0 pwl(0 0 16u 0 18u {vdd12} 25u {vdd12} 27u 0 45u 0 47u {vdd12} 80u {vdd12})
vaden aden 0 pwl(0 0 16u 0 18u {vdd12} 25u {vdd12} 27u 0 45u 0 47u {vdd12} 80u {vdd12})

rload out 0 10k
cload out 0 5p
