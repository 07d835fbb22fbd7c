* Fixture of the boost block bench: the core with its bias cell and divider. VOUT is driven by the
* bench, DRV is held, and BST and BOOST come out apart so that the bench measures I_B between them.
.subckt boost_fixture VIN VSS VREF VOUT BST BOOST
xbias VIN VSS PBIAS NBIAS ldo_bias
xcore VIN VSS VREF FB VOUT DRV GATE PBIAS NBIAS BST BOOST ldo_core
xdiv VOUT FB VSS ldo_divider

* NEXT STAGE
* DRV is held where the pass device carries about 1 mA, with the pass device's gate as its load
Vdrv DRV VSS 0.8
Rgate DRV GATE 1
XCgate GATE VIN cap_cmim w=55u l=55u m=1
xwfb FB VSS cparasitic C=20f
.ends boost_fixture
