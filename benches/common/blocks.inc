* ASHREF block schematics
* A deck includes every block. signoff drops the copies of the blocks that its configuration
* lists and supplies (extracted where drawn), so the rest come from their schematics.
.include spice/ashref_core.spice
.include spice/ashref_trim.spice
.include spice/ashref_buffer.spice
.include spice/ashref_biasout.spice
.include build/trimdec/ashref_trimdec.spice
