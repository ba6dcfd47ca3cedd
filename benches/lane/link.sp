* Lane bench far ends and channel

* far ends, 50 ohm per side, driven by the stimulus include
Xfar_v svp svn tvp tvn far_end
Xfar_1 s1p s1n t1p t1n far_end
Xfar_2 s2p s2n t2p t2n far_end

* channel, neighbour 1, victim, neighbour 2
Xchannel t1p t1n tvp tvn t2p t2n r1p r1n rxp rxn r2p r2n channel

* neighbours terminated at the far end of their own lanes
Rn1p r1p 0 50
Rn1n r1n 0 50
Rn2p r2p 0 50
Rn2n r2n 0 50

