# Sizing command line

import sys

from verdrop.sizing.proposal import main

sys.exit(main())
