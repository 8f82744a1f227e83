* tt ksel=0.0 cs_pf=2.0
