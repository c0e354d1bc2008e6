* udagecheck cell deck: {cell}, netlist variant {variant}, corner {corner}
* Filled by udagecheck.characterize. Every input is a PWL source and every output carries a
* load capacitor; a point sets them by `alter` (timing.sp, pincap.sp) and never reloads this deck.
.lib {models} {process}
.include {netlist}
.temp {temp}
.option {options}
Vvpwr VPWR 0 {vdd}
Vvpb VPB 0 {vdd}
Vvgnd VGND 0 0
Vvnb VNB 0 0
{input_sources}
Xdut {ports} {cell}
{load_capacitors}
.end
