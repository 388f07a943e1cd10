Match two-port and the core's load at sw, every switch off
.include ../../spice/hamlet_fold_analog.spice

* LO frequencies: the bench's own, then the three of the match bench's tones
.param flo=7e8 tone1=6e8 tone2=7e8 tone3=8e8
.csparam flo=flo
.csparam tone1=tone1
.csparam tone2=tone2
.csparam tone3=tone3

* Core with every phase low, driven at sw
vdd vdd 0 {vdd}
vcore core_sw 0 dc 0 ac 1
xcore core_sw vdd vdd vdd 0 0 0 0 0 0 bb1 bb2 bb3 bb4 bb5 bb6 vdd 0 hf_core

* One match between two sources, so that both runs see the same draw of its capacitors
vport rf_in 0 dc 0 ac 0
vsw sw 0 dc 0 ac 0
xmatch rf_in sw 0 hf_match

.control
set num_threads=1
option numdgt=10

* Y parameters of the match and the core's admittance at 13, 14, 15 and 17 f_LO + IF of each LO frequency
* Each side is driven with the other shorted, one run a side, and each run writes its own row. The
* current of a source flows into its positive node, so the current into the circuit is minus it.
echo "side hz y1_re y1_im y2_re y2_im core_re core_im" > twoport.txt
foreach lo $&flo $&tone1 $&tone2 $&tone3
  foreach harmonic 13 14 15 17
    let frequency = $harmonic*$lo + $lo/20
    alter vport acmag=1
    alter vsw acmag=0
    ac lin 1 $&frequency $&frequency
    let hz = real(frequency)
    let y1_re = real(-i(vport))
    let y1_im = imag(-i(vport))
    let y2_re = real(-i(vsw))
    let y2_im = imag(-i(vsw))
    let core_re = real(-i(vcore))
    let core_im = imag(-i(vcore))
    echo "rf_in $&hz $&y1_re $&y1_im $&y2_re $&y2_im $&core_re $&core_im" >> twoport.txt
    alter vport acmag=0
    alter vsw acmag=1
    ac lin 1 $&frequency $&frequency
    let hz = real(frequency)
    let y1_re = real(-i(vport))
    let y1_im = imag(-i(vport))
    let y2_re = real(-i(vsw))
    let y2_im = imag(-i(vsw))
    let core_re = real(-i(vcore))
    let core_im = imag(-i(vcore))
    echo "sw $&hz $&y1_re $&y1_im $&y2_re $&y2_im $&core_re $&core_im" >> twoport.txt
  end
end
.endc
.end
