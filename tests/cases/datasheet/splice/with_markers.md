# Datasheet

Text before.

<!-- electrical table, written by make datasheet_table -->
old table
<!-- end of electrical table -->

Text after.
