# =============================================================================
# drop_wire_loads.awk: LVS netlist of a drawn cell, without wire loads
# =============================================================================

# LVS refuses ideal elements, so every C line goes.
tolower(substr($1, 1, 1)) == "c" { dropping = 1; next }
dropping && substr($1, 1, 1) == "+" { next }
{ dropping = 0 }

# The sign-off's size reader has no nint(); floor(0.5 + x) is the same for
# the positive finger counts that use it.
{ gsub(/nint\(/, "floor(0.5 + "); print }
