* Stand-in for boost_fixture with the bias line at VIN, as with the bias cell stuck, and the boost
* current of the known stand-in: the bench prints no figure at all.

.subckt core_standin VIN VSS BST BOOST
Vfeed VIN BST 0
Vsense BOOST drawn 0
Ib drawn VSS PWL(0 0.5n 100.02u 0.5n 100.06u 10u 100.08u 10u 100.1u 1u 100.2u 0.5n
+ 200.02u 0.5n 200.03u 4u 200.05u 4u 200.07u 0.5n)
Btail xea_tb VSS V=v(VIN) - 0.2 - i(Vsense)*10k
.ends core_standin

.subckt boost_fixture VIN VSS VREF VOUT BST BOOST
Vbias VIN PBIAS 0
xcore VIN VSS BST BOOST core_standin
Rout VOUT VSS 1meg
Rref VREF VSS 1meg
.ends boost_fixture
