# A sheet

Text before the table.

<!-- electrical table: written by tools/datasheet.py; edit that script, not this part -->
stale text
<!-- end of the electrical table -->

Text after the table.
