model_deck: a deck that includes a cell the netlist also defines
.include model_deck_cells.inc
vdd VDD 0 {vdd}
xamp VDD 0 PD out amplifier
.end
