"""`python -m avlatch`: the avlatch command line."""
import sys

from avlatch.cli import main

sys.exit(main())
