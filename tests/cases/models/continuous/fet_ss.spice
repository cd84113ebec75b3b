.model pfet_ss pmos level=1 vto=-0.6
