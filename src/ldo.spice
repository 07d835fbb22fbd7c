* Mekvo LDO, closed loop: the open netlist with DRV and GATE joined
.include ldo_open.spice

.subckt ldo VIN VSS VREF VOUT
xcore VIN VSS VREF VOUT GATE GATE ldo_open
.ends ldo
