# Sheet

<!-- end of the generated table -->
