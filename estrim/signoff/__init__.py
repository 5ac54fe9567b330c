"""Sign-off runners around the kit's KLayout decks (DRC, LVS) and the layout check."""
