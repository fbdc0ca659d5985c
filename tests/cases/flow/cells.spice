* cells of one run
.include "counter.spice"
