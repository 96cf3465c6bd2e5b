# ---------------------------------------------------------------------------
# pcell_host.py: build run inside KLayout for PCell kits
# ---------------------------------------------------------------------------

import sys

# KLayout sets the globals "root" and "request" from its -rd options, and its
# Python does not read PYTHONPATH.
sys.path.insert(0, root)  # noqa: F821

from hodder_lift.layout import pcells  # noqa: E402

pcells.host(request)  # noqa: F821
