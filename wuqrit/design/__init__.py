"""Design analysis: the bundled designs' flow, loads and timing files, on the characterised cells."""
