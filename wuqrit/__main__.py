# Entry point for python -m wuqrit

import sys

from .design.cli import main

sys.exit(main())
