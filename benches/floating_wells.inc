* the kit's 50 ohm body-resistor network turns each floating pseudo-resistor
* well into a cluster of nodes with about 1e-16 S to the rest, which the LU
* factorisation loses; the network is switched off on every PMOS whose body
* is not the supply (datasheet, simulation settings). A reset reloads the
* models, so a deck that resets loops over $wells again
.control
listing e > expanded.txt
set wells = ( `python3 $ROOT/measure/wells.py expanded.txt vdd` )
if $#wells < 1
  echo "ERROR: no PMOS with a floating well in the listing"
  quit 1
end
foreach device $wells
  altermod $device rbodymod=0
end
.endc
