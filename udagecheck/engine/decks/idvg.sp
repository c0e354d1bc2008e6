* udagecheck ID(VG) deck: {model} w={w} l={l}, corner {corner}
* Filled by udagecheck/engine/procedures/idvg.py. One pfet with its source and bulk at 0 V and its
* drain at {vd} V. Its gate sits behind Vnbti_Xp, the series source of the aged netlists, so the
* device's gate is Vnbti_Xp above the net that Vg drives. A point sets Vg and Vnbti_Xp by `alter`
* and never reloads this deck.
.lib {models} {process}
.temp {temp}
.option {options}
Vs s 0 0
Vb b 0 0
Vd d 0 {vd}
Vg g 0 0
Vnbti_Xp g__nbti_Xp g DC 0
Xp d g__nbti_Xp s b {model} w={w} l={l}
.end
