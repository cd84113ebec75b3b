.model pfet_tt pmos level=1 vto=-0.5
