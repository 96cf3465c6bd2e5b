# ---------------------------------------------------------------------------
# pcell_host.py: build run inside KLayout for PCell kits
# ---------------------------------------------------------------------------

import sys

# KLayout sets the globals "root" and "request" from its -rd options, and its
# Python does not read PYTHONPATH.
sys.path.insert(0, root)  # noqa: F821

from hodder_lift import generate  # noqa: E402

generate.host(request)  # noqa: F821
