import sys

from lodestep import command

sys.exit(command.main(["p1db"]))
