test deck title
.include model_deck_cells.inc
xdut a b amplifier
.control
print v(a)
.endc
.end
