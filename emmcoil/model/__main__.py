# Spiral model command

from . import main

main()
