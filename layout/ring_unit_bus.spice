*-----------------------------------------------------------------------------------------------
* ring_unit_bus.spice  a straight piece of the band units' bus, no devices
*-----------------------------------------------------------------------------------------------
.subckt ring_unit_bus outp outn channel rail0 rail1 rail2 rail3 rail4 vssa plus minus

* The sign-off matches only cells that hold a device: this MIM stands 20 um from the wires.
XMARK plus  minus  cap_cmim  w=2.2u l=2.2u
.ends ring_unit_bus
