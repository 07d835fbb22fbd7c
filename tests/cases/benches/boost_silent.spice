* Stand-in for boost_fixture with the bias running and no boost current on either edge: the bench
* prints rest_na and no figure of either edge.

.subckt core_standin VIN VSS BST BOOST
Vfeed VIN BST 0
Vsense BOOST drawn 0
Ib drawn VSS 0.5n
Btail xea_tb VSS V=v(VIN) - 0.2
.ends core_standin

.subckt boost_fixture VIN VSS VREF VOUT BST BOOST
Vbias VIN PBIAS 0.9
xcore VIN VSS BST BOOST core_standin
Rout VOUT VSS 1meg
Rref VREF VSS 1meg
.ends boost_fixture
