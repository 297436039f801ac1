* the leaf blocks of brudiv, for a deck that runs outside signoff or a configuration that
* draws only some of them; signoff drops the copies of the blocks that it lists
.include "brudiv_core.spice"
.include "brudiv_trim.spice"
.include "brudiv_ind.spice"
.include "brudiv_inj.spice"
.include "brudiv_bias.spice"
.include "brudiv_buf.spice"
