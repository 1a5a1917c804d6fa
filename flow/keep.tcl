# pre is the AND of a rising-edge and a falling-edge flop, and cannot glitch only while it stays one
# gate fed by both. Kept nets are cut points for ABC, so the gate is mapped on its own and wl_en
# reaches it straight from its flop.
setattr -set keep 1 damrow_ctrl/w:pre damrow_ctrl/w:wl_en
