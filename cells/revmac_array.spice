* ----------------------------------------------------------------------------
* revmac_array.spice -- sixteen weight cells with compute capacitors
* ----------------------------------------------------------------------------
.subckt revmac_array
+ il0 il1 il2 il3 il4 il5 il6 il7 il8 il9 il10 il11 il12 il13 il14 il15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl blb line out vref vdd vss

* ---------------------------------------------------------------- cells
xc0   wl0   bl blb il0   bp0   vref vdd vss revmac_bitcell
xc1   wl1   bl blb il1   bp1   vref vdd vss revmac_bitcell
xc2   wl2   bl blb il2   bp2   vref vdd vss revmac_bitcell
xc3   wl3   bl blb il3   bp3   vref vdd vss revmac_bitcell
xc4   wl4   bl blb il4   bp4   vref vdd vss revmac_bitcell
xc5   wl5   bl blb il5   bp5   vref vdd vss revmac_bitcell
xc6   wl6   bl blb il6   bp6   vref vdd vss revmac_bitcell
xc7   wl7   bl blb il7   bp7   vref vdd vss revmac_bitcell
xc8   wl8   bl blb il8   bp8   vref vdd vss revmac_bitcell
xc9   wl9   bl blb il9   bp9   vref vdd vss revmac_bitcell
xc10  wl10  bl blb il10  bp10  vref vdd vss revmac_bitcell
xc11  wl11  bl blb il11  bp11  vref vdd vss revmac_bitcell
xc12  wl12  bl blb il12  bp12  vref vdd vss revmac_bitcell
xc13  wl13  bl blb il13  bp13  vref vdd vss revmac_bitcell
xc14  wl14  bl blb il14  bp14  vref vdd vss revmac_bitcell
xc15  wl15  bl blb il15  bp15  vref vdd vss revmac_bitcell

* ---------------------------------------------------------------- compute units
* Cu is 3.3 um square, 16.9 fF. Top plates go to the line so that the bottom-plate
* parasitic hangs on a driven node.
xcu0   line bp0   cap_cmim w=3.3u l=3.3u   $ Cu 16.9 fF, one LSB of charge at VREF
xcu1   line bp1   cap_cmim w=3.3u l=3.3u   $ Cu 16.9 fF, one LSB of charge at VREF
xcu2   line bp2   cap_cmim w=3.3u l=3.3u   $ Cu 16.9 fF, one LSB of charge at VREF
xcu3   line bp3   cap_cmim w=3.3u l=3.3u   $ Cu 16.9 fF, one LSB of charge at VREF
xcu4   line bp4   cap_cmim w=3.3u l=3.3u   $ Cu 16.9 fF, one LSB of charge at VREF
xcu5   line bp5   cap_cmim w=3.3u l=3.3u   $ Cu 16.9 fF, one LSB of charge at VREF
xcu6   line bp6   cap_cmim w=3.3u l=3.3u   $ Cu 16.9 fF, one LSB of charge at VREF
xcu7   line bp7   cap_cmim w=3.3u l=3.3u   $ Cu 16.9 fF, one LSB of charge at VREF
xcu8   line bp8   cap_cmim w=3.3u l=3.3u   $ Cu 16.9 fF, one LSB of charge at VREF
xcu9   line bp9   cap_cmim w=3.3u l=3.3u   $ Cu 16.9 fF, one LSB of charge at VREF
xcu10  line bp10  cap_cmim w=3.3u l=3.3u   $ Cu 16.9 fF, one LSB of charge at VREF
xcu11  line bp11  cap_cmim w=3.3u l=3.3u   $ Cu 16.9 fF, one LSB of charge at VREF
xcu12  line bp12  cap_cmim w=3.3u l=3.3u   $ Cu 16.9 fF, one LSB of charge at VREF
xcu13  line bp13  cap_cmim w=3.3u l=3.3u   $ Cu 16.9 fF, one LSB of charge at VREF
xcu14  line bp14  cap_cmim w=3.3u l=3.3u   $ Cu 16.9 fF, one LSB of charge at VREF
xcu15  line bp15  cap_cmim w=3.3u l=3.3u   $ Cu 16.9 fF, one LSB of charge at VREF

* ---------------------------------------------------------------- feedback units
xcf0   line out  cap_cmim w=3.3u l=3.3u   $ Cf = 16 Cu, step VREF/16
xcf1   line out  cap_cmim w=3.3u l=3.3u   $ Cf = 16 Cu, step VREF/16
xcf2   line out  cap_cmim w=3.3u l=3.3u   $ Cf = 16 Cu, step VREF/16
xcf3   line out  cap_cmim w=3.3u l=3.3u   $ Cf = 16 Cu, step VREF/16
xcf4   line out  cap_cmim w=3.3u l=3.3u   $ Cf = 16 Cu, step VREF/16
xcf5   line out  cap_cmim w=3.3u l=3.3u   $ Cf = 16 Cu, step VREF/16
xcf6   line out  cap_cmim w=3.3u l=3.3u   $ Cf = 16 Cu, step VREF/16
xcf7   line out  cap_cmim w=3.3u l=3.3u   $ Cf = 16 Cu, step VREF/16
xcf8   line out  cap_cmim w=3.3u l=3.3u   $ Cf = 16 Cu, step VREF/16
xcf9   line out  cap_cmim w=3.3u l=3.3u   $ Cf = 16 Cu, step VREF/16
xcf10  line out  cap_cmim w=3.3u l=3.3u   $ Cf = 16 Cu, step VREF/16
xcf11  line out  cap_cmim w=3.3u l=3.3u   $ Cf = 16 Cu, step VREF/16
xcf12  line out  cap_cmim w=3.3u l=3.3u   $ Cf = 16 Cu, step VREF/16
xcf13  line out  cap_cmim w=3.3u l=3.3u   $ Cf = 16 Cu, step VREF/16
xcf14  line out  cap_cmim w=3.3u l=3.3u   $ Cf = 16 Cu, step VREF/16
xcf15  line out  cap_cmim w=3.3u l=3.3u   $ Cf = 16 Cu, step VREF/16

* ---------------------------------------------------------------- dummy ring
* The 32 compute and feedback units sit in a 4 x 8 core, ringed by 28 dummies with
* both plates on vss, so they load neither the line nor the output.
xdummy0   vss vss cap_cmim w=3.3u l=3.3u   $ unit size, same etch as the core
xdummy1   vss vss cap_cmim w=3.3u l=3.3u   $ unit size, same etch as the core
xdummy2   vss vss cap_cmim w=3.3u l=3.3u   $ unit size, same etch as the core
xdummy3   vss vss cap_cmim w=3.3u l=3.3u   $ unit size, same etch as the core
xdummy4   vss vss cap_cmim w=3.3u l=3.3u   $ unit size, same etch as the core
xdummy5   vss vss cap_cmim w=3.3u l=3.3u   $ unit size, same etch as the core
xdummy6   vss vss cap_cmim w=3.3u l=3.3u   $ unit size, same etch as the core
xdummy7   vss vss cap_cmim w=3.3u l=3.3u   $ unit size, same etch as the core
xdummy8   vss vss cap_cmim w=3.3u l=3.3u   $ unit size, same etch as the core
xdummy9   vss vss cap_cmim w=3.3u l=3.3u   $ unit size, same etch as the core
xdummy10  vss vss cap_cmim w=3.3u l=3.3u   $ unit size, same etch as the core
xdummy11  vss vss cap_cmim w=3.3u l=3.3u   $ unit size, same etch as the core
xdummy12  vss vss cap_cmim w=3.3u l=3.3u   $ unit size, same etch as the core
xdummy13  vss vss cap_cmim w=3.3u l=3.3u   $ unit size, same etch as the core
xdummy14  vss vss cap_cmim w=3.3u l=3.3u   $ unit size, same etch as the core
xdummy15  vss vss cap_cmim w=3.3u l=3.3u   $ unit size, same etch as the core
xdummy16  vss vss cap_cmim w=3.3u l=3.3u   $ unit size, same etch as the core
xdummy17  vss vss cap_cmim w=3.3u l=3.3u   $ unit size, same etch as the core
xdummy18  vss vss cap_cmim w=3.3u l=3.3u   $ unit size, same etch as the core
xdummy19  vss vss cap_cmim w=3.3u l=3.3u   $ unit size, same etch as the core
xdummy20  vss vss cap_cmim w=3.3u l=3.3u   $ unit size, same etch as the core
xdummy21  vss vss cap_cmim w=3.3u l=3.3u   $ unit size, same etch as the core
xdummy22  vss vss cap_cmim w=3.3u l=3.3u   $ unit size, same etch as the core
xdummy23  vss vss cap_cmim w=3.3u l=3.3u   $ unit size, same etch as the core
xdummy24  vss vss cap_cmim w=3.3u l=3.3u   $ unit size, same etch as the core
xdummy25  vss vss cap_cmim w=3.3u l=3.3u   $ unit size, same etch as the core
xdummy26  vss vss cap_cmim w=3.3u l=3.3u   $ unit size, same etch as the core
xdummy27  vss vss cap_cmim w=3.3u l=3.3u   $ unit size, same etch as the core

* ---------------------------------------------------------------- wiring
* Wire loads and couplings come from the extraction of the drawn array (layout key
* in the column's configuration), so this schematic holds devices only.

.ends revmac_array
