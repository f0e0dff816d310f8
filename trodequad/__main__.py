import sys

from trodequad.cli import main

sys.exit(main())
