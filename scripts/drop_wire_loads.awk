# =============================================================================
# drop_wire_loads.awk: LVS netlist of a drawn cell, without wire loads
# =============================================================================

# LVS refuses ideal elements, so every C line goes.
tolower(substr($1, 1, 1)) == "c" { dropping = 1; next }
dropping && substr($1, 1, 1) == "+" { next }
{ dropping = 0 }

# Leaves inside the pair are renamed, so that a deck which also holds the
# schematic leaves (signoff sim --schematic) has one definition of each.
{
  for (i = 1; i <= NF; i++)
    if ($i ~ /^glemira_(ota|cascode|cmfb)$/) $i = $i "_bare"
}

# The sign-off's size reader has no nint(); floor(0.5 + x) is the same for
# the positive finger counts that use it.
{ gsub(/nint\(/, "floor(0.5 + "); print }
