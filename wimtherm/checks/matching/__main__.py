# ---------------------------------------------------------------------------
# __main__.py   python -m wimtherm.checks.matching <gds...>
# ---------------------------------------------------------------------------

import sys

from .command import main

sys.exit(main())
