* ---------------------------------------------------------------------------
* blocks.inc    Schematics of the blocks around the core
* ---------------------------------------------------------------------------

.include ../spice/vco.spice
.include ../spice/coil.spice
.include ../spice/buffer.spice
.include ../spice/load_coil.spice
.include ../spice/preamp.spice
.include ../spice/comparator.spice
