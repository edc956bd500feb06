# Test datasheet

Text above the tables stays.

<!-- generated: characteristics begin -->
old characteristics
<!-- generated: characteristics end -->

<!-- generated: blocks begin -->
<!-- generated: blocks end -->

<!-- generated: stretch begin -->
<!-- generated: stretch end -->

<!-- generated: model begin -->
<!-- generated: model end -->

<!-- generated: layout begin -->
<!-- generated: layout end -->

<!-- generated: pending begin -->
<!-- generated: pending end -->

<!-- generated: noise begin -->
<!-- generated: noise end -->

<!-- generated: params begin -->
<!-- generated: params end -->

Text below the tables stays.
