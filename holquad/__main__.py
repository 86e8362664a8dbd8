import sys

from holquad.build import main

sys.exit(main())
