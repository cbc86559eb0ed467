* made-up model library with two sections that read the same part
.lib fast
.param corner_r=1k
.include parts/load.spice
.endl fast

.lib slow
* a comment inside a section
.param corner_r=2k
.include "parts/load.spice"
.endl slow
