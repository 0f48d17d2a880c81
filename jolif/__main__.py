import sys

from jolif.cli import main

sys.exit(main())
