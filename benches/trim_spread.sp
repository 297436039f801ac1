brudiv free-running frequency at trim codes 0 to 2, injection off
.include "../cells/leaves.spice"
.include "../cells/brudiv.spice"

.csparam last_code=2
.include "trim_code.spice"

.end
