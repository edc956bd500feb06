# BUNTING-VREF datasheet

<!-- generated: characteristics begin -->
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
