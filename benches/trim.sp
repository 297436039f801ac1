brudiv free-running frequency of every trim code, injection off
.include "../cells/leaves.spice"
.include "../cells/brudiv.spice"

.csparam last_code=31
.include "trim_code.spice"

.end
