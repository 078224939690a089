# Test datasheet

Text before the block.

<!-- results: begin -->
old block
<!-- results: end -->

Text after the block.
