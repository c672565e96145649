"""Post-scripts that turn what the benches write into figures."""
