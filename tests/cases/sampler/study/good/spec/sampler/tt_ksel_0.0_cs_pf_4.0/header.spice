* tt ksel=0.0 cs_pf=4.0
