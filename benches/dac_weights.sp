dac_weights: capacitance matrix of the drawn array seen from each top plate
* Each top plate in turn carries 1 V of AC while every other port is held by its
* own source, so each source's current gives one coupling of that top plate.
* The array is linear, so benches/dac_weights.py builds the bit weights of the
* floating top plates, the transfer and its DNL from these couplings.

* ARRAY
xdut top_p top_n bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 avss cdac

* SOURCES
vtp top_p 0 dc 0.6 ac 1
vtn top_n 0 dc 0.6 ac 0
vss avss 0 dc 0 ac 0
vbp8 bp8 0 dc {vref} ac 0
vbp7 bp7 0 dc {vref} ac 0
vbp6 bp6 0 dc {vref} ac 0
vbp5 bp5 0 dc {vref} ac 0
vbp4 bp4 0 dc {vref} ac 0
vbp3 bp3 0 dc {vref} ac 0
vbp2 bp2 0 dc {vref} ac 0
vbp1 bp1 0 dc {vref} ac 0
vbp0 bp0 0 dc {vref} ac 0
vbn8 bn8 0 dc {vref} ac 0
vbn7 bn7 0 dc {vref} ac 0
vbn6 bn6 0 dc {vref} ac 0
vbn5 bn5 0 dc {vref} ac 0
vbn4 bn4 0 dc {vref} ac 0
vbn3 bn3 0 dc {vref} ac 0
vbn2 bn2 0 dc {vref} ac 0
vbn1 bn1 0 dc {vref} ac 0
vbn0 bn0 0 dc {vref} ac 0

.control
set num_threads=1
echo "# port farads" > dac_weights.txt

* TOP_P DRIVEN
ac lin 1 1meg 1meg
let scale = 1 / (2 * pi * 1meg)
foreach source vtp vtn vss vbp8 vbp7 vbp6 vbp5 vbp4 vbp3 vbp2 vbp1 vbp0 vbn8 vbn7 vbn6 vbn5 vbn4 vbn3 vbn2 vbn1 vbn0
  let farads = abs(imag(i($source))) * scale
  echo "p $source $&farads" >> dac_weights.txt
end

* TOP_N DRIVEN
alter @vtp[acmag] = 0
alter @vtn[acmag] = 1
ac lin 1 1meg 1meg
let scale = 1 / (2 * pi * 1meg)
foreach source vtp vtn vss vbp8 vbp7 vbp6 vbp5 vbp4 vbp3 vbp2 vbp1 vbp0 vbn8 vbn7 vbn6 vbn5 vbn4 vbn3 vbn2 vbn1 vbn0
  let farads = abs(imag(i($source))) * scale
  echo "n $source $&farads" >> dac_weights.txt
end
.endc
.end
