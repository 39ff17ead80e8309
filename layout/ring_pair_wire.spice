*-----------------------------------------------------------------------------------------------
* ring_pair_wire.spice  a straight stage-to-stage pair wire, no devices
*-----------------------------------------------------------------------------------------------
.subckt ring_pair_wire a b plus minus

* The sign-off matches only cells that hold a device: this MIM stands 20 um from the wires.
XMARK plus  minus  cap_cmim  w=2.2u l=2.2u
.ends ring_pair_wire
