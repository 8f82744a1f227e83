* tt ksel=1.0 vbe_sampler=1.0
