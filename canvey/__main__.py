"""python -m canvey: the same as the `canvey` command."""

import sys

from .cli import main

sys.exit(main())
