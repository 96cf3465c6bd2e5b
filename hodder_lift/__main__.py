# ---------------------------------------------------------------------------
# __main__.py: entry point of python -m hodder_lift
# ---------------------------------------------------------------------------

import sys

from hodder_lift.cli import main

sys.exit(main())
