# ----------------------------------------------------------------------------
# controller.py  Controller timing shared by the benches
# ----------------------------------------------------------------------------

# reference watchdog
# The watchdog fires after WATCHDOG_QUIET_CYCLES divided cycles with no
# synchronised reference edge. With the toggle synchroniser ahead of it, hold,
# pump_en, locked and lock_lost have all moved by the WATCHDOG_BOUND_CYCLES-th
# rising div_out edge after the last rising reference edge.
WATCHDOG_QUIET_CYCLES = 8
WATCHDOG_BOUND_CYCLES = 12
