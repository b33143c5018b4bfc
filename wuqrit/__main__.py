# Entry point for python -m wuqrit

import sys

from .cli import main

sys.exit(main())
