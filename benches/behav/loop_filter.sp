* loop_filter (behavioural view): the filter is ideal R and C in both views, so this view is the block
* itself. Not a sign-off cell here.
.include ../../blocks/loop_filter.sp
