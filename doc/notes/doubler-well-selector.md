# Well selector size at the first plate edge

At the first clock edge the rising node jumps about 1 V above the well's last level. With 6 um selector PMOS the node led its well by 0.43 V at tt, and with 40 um by 0.31 V. The isolbox junction couples the falling p-well into the rising well, so a faster p-well selector makes the well lag more (8 um to 20 um moved the figure from 0.30 V to 0.33 V). The well selector is now 60 um, the p-well selector 20 um, and the isolbox is drawn tight around its four NMOS (16 um by 14 um). Together with the slower plate edges of the driver, the first edge now gives 0.18 V at tt.
