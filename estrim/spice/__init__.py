"""Running ngspice: one deck per job, jobs in parallel processes, results as '@@ key value' lines."""
