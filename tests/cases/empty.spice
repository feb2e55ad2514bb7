* empty.spice    No sink at all, so that a bench finds no tusmi
