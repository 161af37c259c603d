# corner tt_025C_1v80 is timed with rules.openrcx.sky130A.nom.calibre
