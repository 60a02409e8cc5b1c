# ---------------------------------------------------------------------------
# two_structures.tcl
# Refused description file: holds no structure
# ---------------------------------------------------------------------------

set nothing here
