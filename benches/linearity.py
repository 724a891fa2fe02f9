"""Linearity bench of gilcap_dac8, run by signoff once for each corner and sample."""

import sys

from gilcap.dac.linearity_bench import main

sys.exit(main())
