* LDO regulator: error amplifier, pass array and divider
* VSENSE is joined to VOUT outside the block.
.subckt ldo VIN VOUT VSENSE VREF IBIAS VSS
Xea VIN VFB VREF IBIAS PG VSS ldo_ea
Xpass VIN VOUT PG VSS ldo_pass
Xdivider VSENSE VFB VSS ldo_divider
.ends ldo
