"""Entry point for python -m nitsize."""

from nitsize.cli import main

raise SystemExit(main())
