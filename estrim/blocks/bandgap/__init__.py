"""The npn13G2 bandgap reference and the op-amp's bias generator (issue 4)."""
