# Design review

The review table, with each finding's failing case, fix and the test or run
that covers it, is kept in doc/design_review.rst.
