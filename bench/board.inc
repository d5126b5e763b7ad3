* Board around athmr-afe: shared rail, sensor bridge, ADC load

* Rail shared with the CPU
vsupply rail 0 dc {vdd} ac 0
rrail rail rail_l 1
lrail rail_l vdd 2n

* Sensor bridge of 240 ohm arms; the decks' 1.08 % imbalance gives at least 5 mV at the inputs with the
* bridge top at 0.465 V, its lowest (ss_cold)
rb1 brg bp {240*(1-imbalance)} noisy={bridge_noise}
rb2 bp 0 {240*(1+imbalance)} noisy={bridge_noise}
rb3 brg inn {240*(1+imbalance)} noisy={bridge_noise}
rb4 inn 0 {240*(1-imbalance)} noisy={bridge_noise}

* ADC sampling capacitors
cadcp outp 0 5p
cadcn outn 0 5p
