import json
import os
import sys
from pathlib import Path


def main():
    Path(os.environ["TIAN_STUB_CALL"]).write_text(json.dumps(
        {"argv": sys.argv[1:], "cwd": os.getcwd(), "threads": os.environ.get("OMP_NUM_THREADS")}))
    print(Path(os.environ["TIAN_STUB_REPLY"]).read_text(), end="")
    return int(os.environ["TIAN_STUB_EXIT"])


if __name__ == "__main__":
    sys.exit(main())
