#include <gtest/gtest.h>

#include "deck/render.h"
#include "util/error.h"

using ebcml::Error;
using ebcml::deck::render;

TEST(Render, FillsEveryPlaceholder) {
  EXPECT_EQ(render("R1 a b {{r}}\nC1 b 0 {{ cl }}\n", {{"r", "1k"}, {"cl", "5f"}, {"unused", "x"}}, "t.sp"),
            "R1 a b 1k\nC1 b 0 5f\n");
}

TEST(Render, LeavesSpiceBracesAlone) {
  EXPECT_EQ(render(".param w={wn*2}\n", {}, "t.sp"), ".param w={wn*2}\n");
}

TEST(Render, UnfilledPlaceholderNamesTemplateAndLine) {
  try {
    render("* title\nR1 a b {{r}}\n", {}, "decks/x.sp");
    FAIL() << "no error";
  } catch (const Error& e) {
    EXPECT_STREQ(e.what(), "E0805 decks/x.sp:2: placeholder 'r' has no value");
  }
}

TEST(Render, MalformedPlaceholdersAreErrors) {
  EXPECT_THROW(render("R1 a b {{1r}}", {{"1r", "1"}}, "t.sp"), Error);
  EXPECT_THROW(render("R1 a b {{r\n}}", {{"r", "1"}}, "t.sp"), Error);
  EXPECT_THROW(render("R1 a b {{r", {{"r", "1"}}, "t.sp"), Error);
  EXPECT_THROW(render("R1 a b r}}", {{"r", "1"}}, "t.sp"), Error);
  EXPECT_THROW(render("R1 a b {{}}", {}, "t.sp"), Error);
}
