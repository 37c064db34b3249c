* scout-iref bench fixture (hand-written): the macro, as the chip instantiates it.
xdut VDD 0 VBG EN RANGE TC4 TC3 TC2 TC1 TC0 MAG5 MAG4 MAG3 MAG2 MAG1 MAG0
+    IOUT0 IOUT1 IOUT2 IOUT3 iref
