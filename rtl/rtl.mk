# placeholder, replaced by the sequencer's build rules
cosim:
