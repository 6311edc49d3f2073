import sys

from measure import common


def measure(args, folder):
    return {}


def main(argv=None):
    return common.main("oplog", common.parser("oplog", "run.log"), measure, argv)


if __name__ == "__main__":
    sys.exit(main())
