* LDO regulator of this candidate: its error amplifier senses VSENSE, so the
* block passes VSENSE to ldo_ea as the regulator did before the port left the
* chosen error amplifier.
* VSENSE is joined to VOUT outside the block.
.subckt ldo VIN VOUT VSENSE VREF IBIAS VSS
Xea VIN VSENSE VFB VREF IBIAS PG VSS ldo_ea
Xpass VIN VOUT PG VSS ldo_pass
Xdivider VSENSE VFB VSS ldo_divider
.ends ldo
