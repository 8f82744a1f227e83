* tt ksel=0.0
