"""Device look-up tables (architecture section 6): sweeps, the table file, interpolation, the check
at unseen points, and the export for pygmid."""
