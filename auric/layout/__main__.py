import sys

from auric.layout import main

sys.exit(main())
