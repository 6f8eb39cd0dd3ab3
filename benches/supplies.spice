* Steady supplies

* supplies through their package resistance
vavdd avdd_source 0 {vdd}
ravdd avdd_source AVDD 0.5
cavdd AVDD 0 1n
vdvdd dvdd_source 0 {dvdd}
rdvdd dvdd_source DVDD 0.5
cdvdd DVDD 0 1n
